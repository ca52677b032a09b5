moucam design review
====================

The plan was reviewed before design work, by reading and hand calculation, and again after the first cut's sense amplifier was run. A second reading of the changed plan followed. Each row gives the failing case, its severity, the fix (or the reason for none) and the bench, row or test that covers it. Where the part that would cover it is not built, the row says so and the part is on the open list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Single-bit mismatch at ss_cold and sf_cold with the published NMOS-pass XOR. G reaches about 0.45 V, under the match switch's threshold, so SML stays at VSS and every mismatch reads as a match.
     - blocker
     - Transmission-gate XOR, so G swings rail to rail. The read port becomes a two-transistor stack, which keeps the cell at 13 transistors. Every DMLSA device gated from ML or SML is a PMOS.
     - headroom bench (published cell against moucam cell at the cold corners); rows macro_function and mismatch_decisions
   * - 2
     - SP charges to VDD between the release of MLRST and the rise of SEARCH_EN, because KP is reset high and the pair sees ML and SML at 0 V. Every word reports a match.
     - blocker
     - The pair draws no current while SEN is low, and the reset holds SP low until then.
     - core bench figure sp_at_search_en_mv; row search_energy
   * - 3
     - SEARCH_EN high while MLRST is high (a bad input, or the cycle's own edges). MN1 and the ML pull-down form a crowbar, and the MISMATCH latch may not clear.
     - minor
     - The reset gives the DMLSA SEN, which is SEARCH_EN held low while MLRST is high. MLRST asserts after SEARCH_EN has fallen.
     - startup bench (SEARCH_EN overlapping MLRST after a supply ramp); row startup
   * - 4
     - Back-to-back writes at ff_hot and tt. WL could only fall on the edge that changes D, so the next word's data could land in the word just written.
     - major
     - WL, WE and RWL fall at 6.0 ns and D changes at 0 ns, which leaves 4 ns of hold.
     - macro bench (16 back-to-back writes of differing words, full read-back); rows macro_function_typical and macro_function
   * - 5
     - Any read. RBL follows Q in the published port, so one inverter gives the complement.
     - minor
     - The read stack is gated by Q, so the inverter sense gives true data.
     - macro bench read-back of words with unequal numbers of ones and zeros; periph bench
   * - 6
     - The whole-macro bench at one corner. With 50 cycles it needs 34 to 38 minutes on one thread.
     - major
     - Word w stores K XOR 2^w, so one search of K covers every bit position and no hit. Three searches and 36 cycles remain. No planted fault reruns the macro or energy bench.
     - CPU time in each macro run's log, recorded in the README
   * - 7
     - Search energy at tt with every load counted comes to about 7.5 fJ/bit, over the 7 fJ/bit limit.
     - major
     - PRE_N asserts only in write and read cycles, MM holds through the reset, the pair is off during the reset, and the budget lists every load (1620 fJ a search after finding 20).
     - energy bench, which prints each budget line; row search_energy, still open at 7.87 fJ/bit on the schematic
   * - 8
     - After layout. An unlisted moucam_core could never get its layout key, so the rows taken on the extracted core would be judged on the schematic.
     - major
     - Once drawn, moucam_core is listed with its layout key and its children are not.
     - ``signoff/moucam.toml`` lists moucam_core with its layout, so the macro, core, energy, startup, margin and d-load testbenches simulate the extracted core
   * - 9
     - The model answers inputs it cannot answer (between table rows, unknown corner names, out-of-range words).
     - minor
     - Block parameters on a grid of supply and temperature for each process, interpolation inside it, and ValueError naming the valid range outside it. The unwritten-table case is replaced by row 21.
     - not built yet (the model); open item model
   * - 10
     - Core bench at tt. The KP sink carries more than MP3's share of the tail at ML = SML = 0, so KP falls before either line moves and every search latches MISMATCH.
     - blocker
     - Three sizing conditions for the DMLSA, the first being this case at fs_cold (MP3 clearly stronger than the KP sink with both lines at 0 V).
     - core bench at all five corners (wrong_decisions, vk_mv, vd_mv); rows search_time and mismatch_decisions
   * - 11
     - Every cold corner. A 0.15/0.8 um charge device brings ML to only 0.1 to 0.22 V in 1.2 ns, against a ceiling near 0.45 V at ss_cold.
     - blocker
     - The charge path is sized so that ML reaches the match trip level in about 1 ns at ss_cold.
     - core bench; row search_time at every corner
   * - 12
     - Core bench. A match was timed to SP inside the DMLSA, which leaves out the pull-down of MM through the hold stage into the encoder load.
     - major
     - Every judged search follows one with the opposite result, and both results are timed from SEARCH_EN to the MM crossing at the encoder input.
     - core bench figure search_time_ns
   * - 13
     - Core bench on an extracted core. The stored word and the MM latch were set by .ic on internal nodes, which extraction renames, and ngspice only warns.
     - major
     - The core bench writes its word with write cycles through the write drivers, from the complement of its data.
     - core bench
   * - 14
     - A table written once and then only searched. With PRE_N asserted only in write and read cycles, every RBL floats at its sense inverter, drifts to mid-rail at ff_hot, and draws microamps through each inverter, while a ten-cycle energy bench never sees it.
     - major
     - PRE_N stays low in every search and idle cycle and releases only in write and read cycles.
     - rbl_idle bench (3 us of searches only at ff_hot), rows rbl_idle_level and rbl_idle_current; energy bench with PRE_N low throughout
   * - 15
     - MM latches that power up at 1 and cells written only once. A word that makes no decision keeps MM at 1, which the first search expects, and a write driver that cannot write a 0 over a 1 passes.
     - major
     - Cells start at the complement of their data, MM latches at 0, the first search is K (no hit), and in the core bench each judged search follows one with the opposite result.
     - macro bench (start state measured at the first time point); core bench
   * - 16
     - The specification's one-line model command runs in a new process with no write() first, and the plan raised ValueError for a search before all words were written.
     - major
     - The model reads a documented default table at import, the pattern of ``make sim``.
     - not built yet (the model); open item model
   * - 17
     - Far single-bit mismatch at ss_cold after a match. SML leads ML to its trip level by 0.15 to 0.2 ns, but KP needs up to 0.4 ns to regenerate, so a fast D-to-SP path can raise SP first and report a match.
     - blocker
     - The second sizing condition is a timing condition on the two decisions, held at all five corners and over the mismatch samples. The match side is slowed where it fails.
     - core bench figure sp_peak_mv in the far-bit search; row mismatch_decisions, still open (three hot samples decide a match late)
   * - 18
     - Macro bench after layout, with a dead MISMATCH planted in one word. The .ic on the MM latch and on cells 0 to 3 is dropped with a warning, and the first search can pass on the operating point.
     - major
     - The layout labels the storage nodes of cells 0 to 3 and the MM latch node, and every bench that sets a start state by .ic measures each such node at the first time point and fails on a missing node or a wrong value.
     - macro and energy benches (start-state check on the labelled nodes xb0_q to xb3_qb, xhold_held and xhold_qb of the extracted core)
   * - 19
     - Energy bench with a pattern written by 16 cycles. It overruns its time, and the first search pays for restoring the bitlines left low by the last write.
     - major
     - The pattern is set at the start and checked, PRE_N stays low, one warm-up search is discarded, and at least six random searches are averaged.
     - energy bench
   * - 20
     - tt, 1.2 V. Both sinks conduct from SEARCH to the decisions, about 140 fJ a search, more than the margin.
     - major
     - A budget line of its own, printed by the energy bench, with the tail and sinks at the least that meets the KP budget. ML and SML were recounted at the lower swing of the new trip levels.
     - energy bench line for pair and sink current
   * - 21
     - A model test that writes word 3 runs before the test of the one-line command in the same process, and search(K) then reports a hit.
     - minor
     - The module-level search() reads a fixed default table, and write() belongs to a Macro instance with a table of its own.
     - not built yet (the model); open item model
   * - 22
     - Full match at ss_cold on the drawn core. SML floats at 0 V beside a rising ML, and two Metal2 lines at minimum space would lift it 150 to 250 mV, near the mismatch side's trip, so the word could latch MISMATCH.
     - blocker
     - ML and SML run 1.72 um apart in the cell with RWL between them, held low through every search, in place of the planned VSS track. ``make extract`` prints the ML-to-SML coupling (0.044 fF a bit), ``moucam_word`` carries it for bits 4 to 15, and the core testbench prints SML's peak in the full match (sml_match_peak_mv).
     - core testbench on the extracted core (row core_function, figure sml_match_peak_mv)
   * - 23
     - The match path sets the search time and was never budgeted; it is slowest hot, where no corner of the search-time row ran, and each fF of wire on node d moved it by about 0.3 ns.
     - blocker
     - The search-time rows run at both temperature ends of every corner, the match path has a budget in the DMLSA sizing note, node d stays on local Metal1 and poly with its extracted load printed by ``make extract``, and the d-load testbench prints the change for 1 fF added on d.
     - rows search_time and search_time_stretch at ten points, and dmlsa_d_load; core testbench on the extracted core
   * - 24
     - A sample at ss, 85 C with a 2.89 ns search time counts as wrong, because the SEARCH_EN driver crosses half VDD about 0.2 ns after 3.0 ns and MM has not moved by the 6.0 ns point.
     - minor
     - None to the check point, which stays at 6.0 ns as margin for the encoder's setup.
     - row mismatch_decisions as it stands
   * - 25
     - One Metal2 track a net does not fit the word pitch.
     - major
     - Nets whose spans do not overlap share a track, the array's lines run on Metal3, and the layout script fails when a track lies outside the pitch or two nets' pieces or Metal3 columns come too close.
     - ``make layout``, and the drc check of ``signoff/moucam_core.toml``
   * - 26
     - Planted circuit faults never reach the extracted core, because the copy keeps the clean GDS.
     - major
     - The layout script takes every W and L from the cell netlists, and each fault entry rebuilds the layout with ``make layout`` and names the check that it must fail: the d sink's long device drawn at 5 um fails core_function, and a via left out of the latch inverter's strap fails lvs.
     - faults check of ``signoff/moucam_core.toml``
   * - 27
     - Whole macro, ss_cold. SENB waited for the heavy MLRSTB line, so searches ran 0.25 ns slower than the model and testbenches showed.
     - major
     - moucam_ctrl gives the SENB gate its own MLRSTB copy; testbenches load the control lines with fifteen words.
     - row model_agreement_macro against the whole macro
   * - 28
     - ss, 1.0 V, -20 C samples: SP peaks 17 mV short of 500 mV in the far-bit race (b16_signoff, extracted); a set with other seeds decides wrong.
     - major
     - None; the row stays open at both ends.
     - row mismatch_decisions
