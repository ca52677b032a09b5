# The cold far-bit race

## Fault

The datasheet, the README and the open list gave the mismatch row's -20 C end as 0 of 50 and explained the 85 C misses as right decisions that the testbench judges at its 6.0 ns point. Read that way, no sample decides wrong in the datasheet's 10 ns cycle and the row misses only because of where the testbench judges. That is not so at -20 C.

In the sign-off run build/run/b16_signoff (core testbench, extracted core, ss, 1.0 V, -20 C, 50 mismatch samples) every sample decided right, but the worst sample's SP peaked at 483 mV in the far-bit mismatch, 17 mV short of the 500 mV point at which the testbench counts a wrong decision. The sizing run build/run/s9_mc, also on the extracted core, before the testbenches carried the array's control-line loads and before the SENB gate got its own MLRSTB copy, peaked at 456 mV.

Another set of 50 samples, with other seeds of the kit's mismatch models, was run on one word of the macro at ss, 1.0 V, -20 C, with the macro's own control block and the array's loads, and searched with single-bit mismatches at bits 0, 15 and 4. In one sample the bit-4 mismatch let SP cross half VDD before MISMATCH did, a wrong decision by the datasheet's rule, although MM still ended high. That run was read, not repeated here, so its figures are not given.

## Cause

This is the far-bit race of the DMLSA sizing note (condition 2): in a single-bit mismatch SML follows ML through the one closed switch, and KP has to fall through the MISMATCH inverter's trip before ML passes the match trip and SP rises. At ss, 1.0 V, -20 C the worst of the 50 samples came within 17 mV of the point, so another draw of 50 can lose the race. The core testbench mismatches bits 0 and 15 only, and in the failing sample a mid-word bit was the worst; why bit 4 was worse than bit 15 there has not been analysed.

## Repair

None to the circuit. The datasheet's characteristics table and mismatch-samples paragraph, the README's Results row and the open item of the mismatch row now give the row as unmet at both ends, with the 483 mV figure. The conflict that keeps it open, every step that speeds the hot match raising SP in the cold race, and a temperature-stable d sink that would need a bias line, is in the DMLSA sizing note under "What is not met on the drawn core". A core testbench that also mismatches a middle bit has not been built.
