# Published cell headroom at slow and cold corners

The moucam cell drives the gate of its match switch (node G) from a transmission-gate XOR, so G swings from rail to rail. The published 13T cell of the self-disable sensing paper passes SL or SLB onto G through a single NMOS. That NMOS can only raise G to VDD minus its own body-biased threshold. At 1.0 V and -20 C, this leaves G too low to turn the match switch on firmly. SML then cannot follow ML, the sense amplifier sees no difference from a matching word, and a single-bit mismatch is decided as a match.

## How it was measured

The headroom testbench places 16 published cells on one ML/SML pair and 16 moucam cells on another, with 1.0 fF per bit on ML and SML. Each pair is charged through the DMLSA charge path (a 0.15/0.8 um PMOS and a 0.3/0.13 um NMOS gated by SEARCH). Every SL and SLB line comes from an inverter driver and carries about 28 fF. The stored word matches the starting key. Bit 0 of the key changes at 0.2 ns, inside the transient, so exactly one cell on each pair mismatches. The reset releases at 2.5 ns and SEARCH rises at 3.0 ns. Figures are taken at 4.2 ns, 1.2 ns after SEARCH rises, on the mismatching cell.

## Results

Bench headroom, schematic, nominal models, run 2026-12-22. Voltages are in volts.

| Corner | G published | ML published | SML published | SML/ML published | G moucam | ML moucam | SML moucam | SML/ML moucam |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.560 | 0.185 | 0.004 | 0.02 | 1.001 | 0.099 | 0.091 | 0.92 |
| sf_cold | 0.621 | 0.221 | 0.042 | 0.19 | 1.001 | 0.138 | 0.126 | 0.92 |
| fs_cold | 0.690 | 0.127 | 0.091 | 0.71 | 1.001 | 0.111 | 0.104 | 0.94 |
| tt | 0.919 | 0.188 | 0.165 | 0.88 | 1.201 | 0.179 | 0.170 | 0.95 |

At ss_cold the published cell's SML stays within 5 mV of VSS while ML rises to 0.19 V, so the mismatch looks like a match. At sf_cold SML reaches only a fifth of ML. The moucam cell holds G at VDD at every corner, and SML follows ML to within 8% or better.

## Fix

The XOR is a transmission gate (one NMOS and one PMOS on each side). To keep the cell at 13 transistors, the read port is a two-transistor stack gated by RWL and Q, so RBL falls for a stored 1 and the inverter sense gives true data.

## Caveats

Note that ML itself reaches only 0.1 to 0.22 V within 1.2 ns with this charge path. The comparison of the two cells holds at that level, but the DMLSA decision at that ML swing is taken in the core testbench, not here. The headroom testbench was not run at ff_hot or with mismatch.
