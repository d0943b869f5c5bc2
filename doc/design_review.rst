Design review
=============

Three readers went through the plan of cobsizer before the first block was built, and a second
reading added three cases. Probes of the extracted v0 cell then found faults that no row caught,
and the plan and the specification were changed for them (DR9 to DR13). Each finding keeps its failing case, its severity, the fix, and the test
or run that covers it. A row whose part is not built yet names the step that will bring its test.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Ikrum taken from the return row alone. The Krummenacher decay runs during the rise and costs
       the ballistic factor x^(x/(1-x)), so the peak at ss, -40 °C, cap low fell to 74 to 77 % at
       21 nA.
     - high
     - The peak equation carries the ballistic factor, the feedback parasitics and the corner's
       Cf. Ikrum is chosen inside the window of the peak row at -40 °C with cap low and the return
       row at 125 °C with cap high. Cg13 is kept near 1 pF.
     - By hand: the window was simulated on the schematic at both corners (v1: 6.2 to beyond
       64 nA) and Ikrum set to 10 nA, see the hand sizing note. tests/test_equations.py holds the
       ballistic factor against a two-pole deck at x = 0.05, 0.2 and 0.5 and the loop's peak
       against an ideal CSA deck with and without the pair's lag, each within 1 %
       (test_ballistic_factor_against_a_two_pole_deck, test_loop_peak_against_an_ideal_csa_deck),
       and the window's edges, its narrowest corner in either order and the cases just past each
       limit. tests/test_loop_pulse.py holds the loop's peak, rise and return against an ideal
       deck with the pair as two weak-inversion devices on a common source within 2 % (S1).
       tests/test_sizing.py runs the schematic's step testbench at the window's edge corners with
       Ikrum 20 % inside and outside each predicted edge. The return row changes sides at the low
       edge (848 ns at +20 %, 1259 ns at -20 % of 5.87 nA). The high edge is a listed miss,
       because the pair leaves weak inversion at tens of nA and the peak stays at 84 % at 20 %
       above the predicted 35 nA.
   * - DR2
     - Corner predictions keyed on gm/ID, which moves with temperature. gm/ID = 25 has no entry
       at 125 °C, and M1's gm is overstated by 23 to 31 % there.
     - high
     - The lookup is keyed on gm/ID or ID/W. Every corner is predicted from the fixed device's ID/W.
     - tests/test_tables.py: test_dr2_ceilings_of_the_review_case (35.32, 27.43 and 20.62 against
       35.3, 27.4 and 20.6), test_dr2_gm_id_above_the_ceiling_at_125_raises (one line naming the
       ceiling, just above raises and just below does not), test_dr2_corner_gm_is_predicted_from_id_w
       (M1-like and M10-like devices sized at tt, 27 °C and predicted at ss, 125 °C within 2 % of an
       operating point, where a fixed gm/ID would be 25 and 31 % high) and
       test_lowest_ceiling_in_either_order.
   * - DR3
     - The return time read by a measure on the last crossing returns the leading edge, or fails
       and voids the run, so the tenfold Ikrum cut is never caught.
     - high
     - The step testbench finds the last sample outside the ±5 % band from the vectors and prints
       the run length when the output never comes back.
     - tests/test_step_measure.py runs the testbench's control block on decks in tests/cases: a
       40 us tail prints 3000 ns, an 8 % undershoot is timed at its own last crossing (655 ns), a
       triangle gives its known edges, and a flat output cannot pass. The ikrum_mirror_cut fault
       in signoff/csa.toml.
   * - DR4
     - The table loop resets the temperature to 27 °C, and the tables pass every shape check while
       wrong.
     - high
     - option temp is set after every reset, and each sweep checks the temperature ngspice reports.
     - tests/test_tables.py: test_dr4_each_temperature_matches_a_single_temperature_deck (1.051,
       15.63 and 149.8 nA within 0.5 %) and test_dr4_temperature_set_before_the_reset_fails_the_build,
       which applies tests/faults/temperature_before_reset.patch to a copy of the package and must
       see the build stop with one line and write no table.
   * - DR5
     - xschem without the kit's rcfile and -o drops the sky130 symbols or comments out the top
       subcircuit, and its first line holds an absolute path.
     - high
     - make netlist uses the kit's xschemrc, lvs_netlist and -o, fails on IS MISSING or a missing
       .subckt csa, and rewrites the first line as a generator line.
     - tests/test_netlist.py netlists in two folders at different paths and compares the files;
       .ci/run makes the netlist again and compares it with the committed one; signoff's lvs and
       rebuilt checks.
   * - DR6
     - CI over its 60 minutes with 63 corner points per row.
     - high
     - 13 explicit corners; short testbenches; the full crossing sweep outside CI.
     - .ci/run prints every stage's time, the total and the count of ngspice runs. A fresh clone
       on 2 cores took 1272 s with 186 ngspice runs (commit 1eff8a1), as the README records.
   * - DR7
     - Run folders without the kit's ngspice initialisation give a 13 % different current for a
       two-finger device; opcheck by name fails on extracted netlists.
     - medium
     - The tool writes the initialisation into every run folder and reads nothing from HOME.
       opcheck matches extracted devices by type and nets.
     - tests/test_tables.py: test_dr7_two_fingers_match_the_table_built_without_home (a 10 um,
       two-finger device against the table built with HOME unset, within 1 %) and
       test_dr7_run_without_the_kit_initialisation_fails_the_build, with
       tests/faults/spice_init_without_hsa.patch. tests/test_opcheck.py: an extracted case netlist
       with M10 split into two fingers and a dummy sums to M10 within 1 %, and one with M10 missing
       fails. The pair is drawn in halves that share model and nets, and opcheck joins them
       before it matches an extracted netlist (test_halves_are_joined_before_an_extracted_netlist_is_matched);
       on the extracted cell of commit f5be201, 6 of 390 figures miss, all listed.
   * - DR8
     - Noise at every table point costs an hour and a half.
     - medium
     - Noise on a coarse subgrid, stored as its own table.
     - tests/test_tables.py: test_dr8_noise_point_matches_a_fresh_noise_deck (1 kHz, 1 MHz and
       1 GHz within 1 %). `make tables` took 191 s on 2 cores, as the design notes record.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - case
     - failing case
     - fix
     - test or run
   * - C1
     - No load is defined on out, so a block can pass every row and be too slow with its next
       stage connected.
     - The largest load of the next stage and its wiring is stated as 50 fF on out. Every
       testbench places it, and designs/csa/choices.toml carries both ends, 10 and 50 fF.
     - The four testbenches in benches/csa. The worst rise time with the load is in the datasheet.
   * - C2
     - make corners was planned with the shortest testbench only, which measures no peak, rise,
       return or ENC, so a crossing outside the 13 corners that misses a row goes unseen.
     - make corners runs the step, noise and loop testbenches at all 135 crossings and fails when
       a binding row is missed at any of them.
     - make corners, outside CI. Its last run and worst crossings are in the design notes, and
       tests/test_crossings.py holds the list of crossings.
   * - C3
     - The bandgap is held to a window predicted before layout, and a CSA that passes at one exact
       Ikrum can fail with the bandgap's resistor corner.
     - The extracted CSA was first run at Ikrum 15 % low and 15 % high at every corner. The locked
       specification now holds it at the bandgap's window, 7 and 14 nA, and the bandgap must hold
       its output within the same window.
     - The locked rows return_time_ikrum_window, peak_output_ikrum_window and enc_ikrum_window
       (831 ns, 86.7 % and 161 e- worst on commit f7f7ff7), and the sizing's check that 7 to 14 nA
       lies inside its predicted window. The bandgap part stays open as cobsizer:bandgap:ikrum.

Cases of the sizing review
--------------------------

A hand calculation from sizing.json at tt, and a sizing for another detector tried as a new user
would, found these faults in the sizing tool after v1 was signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - case
     - failing case
     - fix
     - test or run
   * - S1
     - The peak carried the pole of the pair's common source, but the rise and the return took
       their poles from τr and τf alone. The worst rise was predicted 23 % short and the worst
       return 26 % long, and a 25 % rise margin hid it.
     - One pulse of three poles serves every row, with the pair's weak-inversion law added by
       Picard iteration. The margins were derived again from the misses that remain.
     - tests/test_loop_pulse.py: hand cases of the two-pole loop, the ideal deck at four settings
       within 2 % (a fifth, a ringing loop whose undershoot sits at the band's edge, is a listed
       miss at 2.3 %), and the planted tests/faults/pulse_without_common_source.patch, on which
       the decks miss by 27 to 31 %. The design notes' sizing table, every row within 10 % of the
       sign-off but the supply rejection.
   * - S2
     - The parallel noise took I10 + I12 + I16/4, where the tail splits into the input as
       (i10 − i11 + i16)/2, and took 2qI where the kit's weak-inversion devices give 0.47 to 2.2
       times it. The ENC came out 8 % short of the sign-off, with the pair's excess hiding a
       shortfall elsewhere.
     - The pair's noise at the input is derived once, with the split at the common source over
       frequency, and every drain-current density, 1/f included, comes from the noise tables.
     - tests/test_equations_csa.py: the pair's, the tail's and M12's ENC against the noise
       testbench with only their channel noise kept (+5.1 %), and the whole ENC (+2.7 %).
   * - S3
     - Every testbench template wrote Cdet as 150 fF, the charge, the load and the shaper's time
       constant itself, so a sizing for another detector left the benches at 150 fF.
     - The templates take them from sizing.json, which carries the choices' load.
     - tests/test_render.py renders a 300 fF sizing, whose five benches carry 300 fF and no
       150 fF, and refuses a missing or garbled load with one line.
   * - S4
     - A sizing whose least margin was negative was written and exited 0 with one printed line.
     - The command stops with the row, the corner and the margin, exits non-zero and writes
       nothing.
     - tests/test_sizing.py: a power margin of 90 % makes the row unreachable, and the committed
       sizing stays byte for byte; the check just past zero.
   * - S5
     - The bounded scalar search on M1's gm/ID stalls on the steps that M1's finger count makes
       in every row. With the margins of S1 it returned two fingers with a least margin of 0.029,
       where three fingers in the same gm/ID range give 0.031.
     - Every count of M1's fingers within the gm/ID range is tried.
     - tests/test_sizing.py sizes again and compares with the committed sizing.

Findings on the extracted v0 cell
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR9
     - Supply ripple reaches the output. Cg13 held kg against vss while M12 and M14 take their
       gate-source voltage from vdd, M3's well sat on vdd, and the bias filters' resistors coupled
       vdd into ibias, nbias and pbias. The extracted v0 cell gave +3.3 dB from vdd to out at
       ss_rclow_1v62_125 with 50 fF.
     - high
     - The binding row supply_rejection (at most -20 dB from 1 kHz to 10 MHz at 10 and 50 fF).
       Cg13 is an accumulation pfet from kg to vdd, M3 a pfet_01v8_hvt on a well of its own source,
       the pbias filter a res_xhigh_po_0p35 over a well on vdd, the nbias filter removed, and M2
       11 fingers in strong inversion. The extracted v1 cell gives -21.0 dB worst.
     - benches/csa/supply.sp and the row at every corner in ``signoff run``.
       tests/test_supply_measure.py holds the measure: a flat -20 dB divider reads -20 dB within
       0.1 dB, a resonance at 9.50 MHz and one at 10.48 MHz agree with the worst in-band gain
       worked in the test within 0.5 dB, and a cell that leaves out undriven prints no figure.
   * - DR10
     - A supply row weighted by the 50 ns shaper passes a v0 that has -7.2 dB at 10 kHz, because
       the pixel's discriminator has no shaper.
     - high
     - psr_db is the unweighted gain, at both loads, and a stretch row supply_rejection_wideband
       reads it up to 100 MHz.
     - As DR9. The stretch row reads -10.0 dB, because the loop peaks near 30 MHz at 10 fF.
   * - DR11
     - An unloaded output rings: 105.6 % peak and 8.2 % overshoot at ss_rchigh_1v62_m40.
     - high
     - The load is stated as 10 to 50 fF. Every testbench takes ``.param cload=50f``, and the row
       peak_output_light_load holds the peak at 10 fF.
     - The row at every corner in ``signoff run``: 98.6 % worst (v0 99.2 %).
   * - DR12
     - The device generator already draws a tap ring around M1, so a check for a closed ring would
       pass on v0 and a deleted ring of the project's own would not be caught.
     - high
     - M1 drawn without the generator's ring, inside the project's own ring of one procedure call.
     - tests/test_layoutcheck.py runs the layout check (cobsizer/layoutcheck.py) on layouts that
       tests/cases/layoutcheck_cases.py draws at test time: a closed ring passes; a 5 nm gap on
       either side, a ring not on vss, a ring around another device and a ring holding M1 and
       another device each fail. The guard_ring_deleted fault of signoff/csa.toml deletes the
       ring's call and must make `make check-layout` print "guard ring: FAIL"; DRC and LVS were
       run once on that copy and pass.
   * - DR13
     - A pfet Cg13 with its gate on kg sits in weak inversion at M14's gate-source voltage and gives
       0.37 to 0.43 pF, which doubles the slow-loop undershoot, and a sizing from Cox·W·L overstates
       Lf 2.5 times.
     - medium
     - M13 is used in accumulation (gate on vdd, channel and well on kg), 30/5 um in six fingers, and
       sized from cgg at its own bias: 1.08 to 1.23 pF over the 13 corners.
     - The hand sizing note gives Cg13 and vdd - kg at each corner from the schematic's operating
       point. The sizing reads Cg13 from M13's own operating point at each corner and adds fingers
       until it holds 1 pF (1.12 to 1.24 pF with six); sizing.json records it.

Findings on the bandgap plan
----------------------------

The third reading covered the bandgap's plan and its locked table. Issue 18 builds what the
bandgap's sizing stands on (the device characterisation and the equations), so the rows whose test
is a testbench or a row of the bandgap stay open until the circuit exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR14
     - A pfet_01v8 input pair at VBE does not fit at 1.62 V and -40 °C.
     - high
     - The amplifier's inputs come from taps, an lvt pair or another amplifier, and the sizing
       holds the tail's VSD at 0.15 V or more at every 1.62 V corner.
     - Open: the dc testbench at the five cold 1.62 V corners and the sizing's headroom check come
       with the bandgap's sizing.
   * - DR15
     - A 10 nA Ikrum is not one PMOS copy of the core's current.
     - high
     - A copy of about 100 nA, a 10:1 NMOS mirror of long devices and a PMOS output mirror.
     - Open: opcheck on the chain and the ikrum_output row come with the circuit.
   * - DR16
     - A start-up that releases once some current flows releases inside the core's dead band.
     - high
     - The start-up senses Q1 and releases above about 60 % of the nominal current at -40 °C.
     - tests/test_bandgap_equations.py: the forced difference VA − VB for equal currents by hand
       and against a second solution, the release share just past its peak, and the release point
       against an ideal Banba deck of the kit's pnp and resistors within 0.02 of the current
       (0.495 at -40 °C for 0.5 mV of offset). This core gives 0.83 mV at 50 % and -40 °C, not the
       plan's 0.07 mV, which came from another circuit. Open: the startup_mismatch row.
   * - DR17
     - R2/R1 from a constant-current VBE slope misses the tempco.
     - high
     - VBE is fitted along the current that Q1 carries, which is ΔVBE/R1 alone (463 of the
       1000 nA branch in the ideal deck); the plan's sizing section adds VBE/R2 to it, which is the
       current of the R2 beside Q1, not Q1's. R2/R1 follows in two passes.
     - tests/test_bandgap_equations.py: the slope along Q1's current by hand and against the deck
       (−1.8983 against −1.8984 mV/K at 27 °C, −1.9857 at a constant current), the sizing in two
       passes, and the deck's vref(T), branch current (within 0.04 %) and box tempco
       (28.6 against 25.9 ppm/°C, within 5). Open: the tempco testbench against the sizing.
   * - DR18
     - Figures that a dead or wrong reference passes.
     - high
     - The expected vref is rendered into every deck, and the tempco, line and PSRR testbenches
       void a figure taken 10 % away from it.
     - Open: the testbenches on a dead copy and on R3 at a tenth come with them.
   * - DR19
     - The combined library's res_xhigh_po is flat over temperature in ngspice.
     - high
     - `cobsizer characterise bandgap` records the resistor as ngspice runs it and under the law
       that each library states, read from the kit's model files (the combined library's tc1
       follows the corner's sheet resistance, and its tnom is 25 °C).
     - tests/test_devices.py: test_dr19_flat_reading_and_the_law_by_hand (flat within 0.06 %, the
       law +17.8 % at -40 °C and -21.6 % at 125 °C at tt), the laws read from the kit, a law that
       is not stated, and a resistor that ngspice moves. The law also reaches vref's tempco,
       because it moves Q1's current: a core sized on the flat law reads 45 ppm/°C under the
       combined library's law where it reads 26 flat (tests/test_bandgap_equations.py,
       test_ikrum_follows_the_deck_at_both_laws and the note). Open: the own check of Ikrum with
       the law at every corner, and which law the sizing targets.
   * - DR20
     - The CSA's ikrum pin spans 0.24 to 0.52 V over the corners and the window.
     - medium
     - The ikrum_output row holds the current into 0.2 and 0.6 V.
     - Open: the row comes with the circuit.
   * - DR21
     - The core's operating point lands on railed states at some corners.
     - high
     - The testbenches take their points from the working state, and a transient from the high
       state must return at every corner.
     - Open: the transient at the 13 corners comes with the testbenches.
   * - DR22
     - The amplifier's offset reaches vref multiplied by about R3/R1.
     - high
     - The stretch row reference_spread, and gate area for the pair and its loads.
     - tests/test_bandgap_equations.py: the offset's shift of the PTAT current and of vref by hand
       and against the deck (6.10 mV of vref per mV of offset, where R3/R1 alone gives 5.10).
       Open: the row and the sizing's predicted spread.

Findings on the views
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR23
     - The notes said the Verilog-A model holds the cell; at 8 fC its peak ran up to 53 % high,
       out to -0.28 V.
     - low
     - Claim limited to the linear range.
     - No test; the model's test drives 0.25 fC only.
