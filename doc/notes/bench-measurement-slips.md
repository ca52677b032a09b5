# Measurement slips in the first benches

Two bench measurements gave wrong answers on their first runs (2026-12-22). Both were fixed in the bench, not in the circuit.

The encoder smoke bench reported 3 errors at tt because its check for a low output used 0 V as the limit, and a low output sits about 40 uV below it. The limit is now -0.5 V, well clear of any real level.

The periph bench reported a bitline low level of about -38 mV because its window ran past the fall of WL and WE, where the edges couple onto the bitline. The window now ends at 15.95 ns, before those edges.

The startup bench's check of the forced latch state reported no value at any corner after it was moved to just before the overlapping reset (startup, five corners, 2026-12-22). The new time was written as `c3 + 0.5e-9`, but `c3` is a netlist parameter that the control section cannot see, so every measurement at that time failed. The time is now written from the control vector `c0` as `c0 + 30.5e-9`.
