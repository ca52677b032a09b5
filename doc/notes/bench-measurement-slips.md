# Measurement slips in the first benches

Two bench measurements gave wrong answers on their first runs (2026-12-22). Both were fixed in the bench, not in the circuit.

The encoder smoke bench reported 3 errors at tt because its check for a low output used 0 V as the limit, and a low output sits about 40 uV below it. The limit is now -0.5 V, well clear of any real level.

The periph bench reported a bitline low level of about -38 mV because its window ran past the fall of WL and WE, where the edges couple onto the bitline. The window now ends at 15.95 ns, before those edges.
