# DMLSA: no match decision in the first core run

The first core bench run (core, tt, schematic, 2026-12-22) gave two wrong decisions out of four searches, both on the full-match searches, and a decision margin of -600 mV. KP was pulled below the MISMATCH threshold although SML stayed low, so the match side never raised SP.

The cause is the sizing of the KP sink (XMN2) against the SML-gated pair device (XMP3) with a switch tail (XMP4). With the tail fully on, the absolute trip levels of the two sides are set by the ratio of each sink to its PMOS, and the KP sink wins while ML is still low.

The fix still to be made is to size XMN2 so that XMP3 with SML at 0 V carries about three times the sink current, and to recheck the trip levels at ss_cold and sf_cold, where the top of ML is lowest.
