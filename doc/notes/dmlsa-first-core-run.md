# DMLSA: no match decision in the first core run

The first core bench run (core, tt, schematic, 2026-12-22) gave two wrong decisions out of four searches, both on the full-match searches. MM was high at the end of every search, SP never rose, and the decision margin printed was -600 mV.

The suspected cause, not yet confirmed by a probe of KP and SML, is the sizing of the KP sink (XMN2) against the SML-gated pair device (XMP3) behind a switch tail (XMP4). With the tail fully on, the trip level of each side is set by the ratio of its sink to its PMOS, and the KP sink may win while ML is still low.

The next step is to plot KP, SML and ML in a match search, size XMN2 so that XMP3 with SML at 0 V carries about three times the sink current, and recheck the trip levels at ss_cold and sf_cold, where the top of ML is lowest.
