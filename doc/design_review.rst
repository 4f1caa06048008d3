Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand on the kit's model cards and ran no simulation. A second
reading of the plan and the specification added the cases S1 to S3. Every finding below changed
the plan or the circuit; the last column names the test or signoff row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 uF bench DC block holds ``in`` near 0 V for about 0.5 ms after en rises. M1 carries up
       to 6 mA, cgo falls and the CG path is dead, so function, enable and startup all fail.
     - blocker
     - Benches use 470 pF (2 % in 0.22 us). S11 is taken at the port ahead of the block.
       settle_us includes M1's current. The datasheet limits the block to 1 nF.
     - rows bias_settle, function_corners and startup at every corner
   * - R2
     - Low-gain NF at 85 C comes out 6.6 to 6.8 dB against 6.5 dB, because the tail term was
       below its floor and follower gm falls when hot.
     - blocker
     - Tail budgeted at its floor with VX near 0.55 V. Followers raised to 1.6 mA each, total
       9.7 mA at tt against the 12 mA row. Sizing predicts NF at every corner.
     - rows nf_lg_500m at every corner and nf_lg_500m_mismatch
   * - R3
     - nfet_01v8 at L = 0.15 um may put M2's 1/f corner near 0.5 GHz, so high-gain NF at
       0.1 GHz would reach about 7 dB.
     - blocker, confirmed
     - Confirmed at tt in an exploration deck with ideal bias (schematic): M2's flicker was 58 % of
       the output noise at 0.1 GHz (NF 7.7 dB).
       M2 and the followers are nfet_01v8_lvt. The LUTs hold drain noise at 0.1, 0.5 and 1 GHz.
     - LUT noise tables, rows nf_hg_100m at every corner and nf_hg_100m_mismatch
   * - R4
     - The gain algebra left out ro, so gain margin was under 1 dB and a step with RB = RA came
       out 4.5 to 5.4 dB.
     - major
     - gds from the LUTs in A1, A2, Rin and the step. RB is sized per path for 6.0 dB.
     - rows gain_hg and lg_step at every corner, sizing test on the predicted step
   * - R5
     - One exact 1/k copy of the load cannot hold 10 mdB in both ranges, since I2 follows VDS2
       while I1 is forced.
     - major
     - RBn/RBp is a second sizing variable. The CS reference runs at M2's own VDS.
     - sizing test on both ranges; the ac bench prints each path's gain
   * - R6
     - At the slow corners Rb (Cc + Cg2) grows 1.27 times and settling takes 1.05 to 1.3 us.
     - major
     - Rb (Cc + Cg2) near 0.08 us nominal, mirror slew set at the ss_cold currents.
     - row bias_settle at ss_cold and ss_hot
   * - R7
     - Drain drops equal A/(gm/ID) and gm/ID falls when hot, so headroom is least at 85 C and
       1.62 V with resistors low, which was no corner.
     - major
     - Corner ff_hot_lowvdd added. lvt followers keep the sinks in saturation there.
     - every row at ff_hot_lowvdd
   * - R8
     - The model added the CG cubic at the output, while on silicon it cancels through Rs.
     - major
     - The CG path is a nonlinear current drawn from the input node into the CG drain.
     - row iip3_lg at every corner; model/lna.va draws the CG current from its input node
   * - R9
     - settle_us compared each current with the end of its own run, and idd_ratio divided two
       states of one circuit, so a drift or two equal wrong states read as good.
     - major
     - A final value needs its last 10 % flat within 0.5 %. A bias current outside 50 to 150 %
       of the sizing's prediction is an error. The start-up device must carry under 1 % of the
       core current after release.
     - tests in tests/test_measure.py: drifting current, two equal wrong states, start-up left on
   * - R10
     - The range switch is weakest at ss_cold, not at ss_hot.
     - minor
     - Switch sized at ss_cold.
     - row lg_step at ss_cold
   * - R11
     - Cin is 0.8 to 1.2 pF with real devices, not 0.6 pF.
     - minor
     - S11 rechecked for Rin 35 to 70 ohm with Cin up to 1.2 pF.
     - rows s11_hg and s11_lg at every corner
   * - S1
     - The g1 replica stood the M1 copy on a copy of the tail, two current sources in series.
       With 3 % current mismatch and 10 V of Early voltage, VX moves by 0.3 V at ff_hot_lowvdd.
     - major
     - The M1 replica stands on a res_high_po resistor that drops VX at the replica current.
     - own rows vx_mismatch_lowvdd and gain_hg_mismatch_lowvdd (10 samples at ff_hot_lowvdd)
   * - S2
     - The IIP3 row leaves out follower distortion. With -7 dBm from the CS device and -5 dBm
       from the followers in phase, the circuit gives -9.1 dBm while a model without follower
       cubics prints -7 dBm.
     - major
     - Each follower's DC transfer enters the model as a cubic, fitted at every corner and in
       both ranges to a DC sweep of lna_sf with its real sinks and bias.
     - row iip3_lg at every corner; tests/test_model.py puts an exact cubic on a follower through
       the model and gets its known IIP3
   * - S3
     - A model gain far too low passes the agreement rows, which have only a max: a model 3 dB
       low prints -3 dB.
     - major
     - gain_err_hg_db and gain_err_lg_db are the absolute difference between model and
       transistor gain, tested with errors of both signs.
     - rows model_gain_hg and model_gain_lg at every corner; tests/test_model.py checks the
       difference with a model too high and too low

Review of the first circuit
---------------------------

Before the core was drawn, the first circuit was read again as a designer reads it (netlists,
operating points, waveforms, a noise breakdown, a loop break of the CS reference, a two-tone and the
crossings, on the schematic), and one more reviewer hunted what would break once the core is drawn
and extracted. Its stand-in for the extraction wrote every multi-finger core device as 2.5 um single
fingers. The cases D1 to D8 and what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The enable, supply and startup benches saved M1's and M2's currents by device name.
       Extraction renumbers devices, so those vectors vanish and bias_settle, idd_hg and startup
       fail at every corner.
     - blocker
     - In high gain I1 and I2 are read from the drops across RAP and RAN, scaled by a bench replica
       of the load unit at the corner and temperature of the run (benches/loads.spice). settle_us
       still watches M1. The tail and sink currents, in cells that stay schematic, are read in the
       bodies of their degeneration resistors.
     - rows bias_settle, idd_hg and startup on the extracted core; tests
       test_load_probes_read_known_currents and test_load_probes_follow_the_core
   * - D2
     - With about 600 extracted instances the function transient, with its global step cap, ran
       171 s at tt against its 2 minute limit, so a time-out would fail function_typical,
       function_corners and the planted fault.
     - blocker
     - The tone is on only from 10 ns ahead of each 20 ns window, with no global step cap, and two
       pulse trains that drive nothing force the time points while it is on. Every bench was timed
       on the single-finger core and on the extracted core, and its minutes set from that.
     - rows function_typical and function_corners on the extracted core; fault cs_bias_on_cg_line
   * - D3
     - LVS could not match lna_core as drawn: ideal wire-load capacitors, load widths that Magic's
       generator does not draw, and RBN at L = 0.42 um, which it cannot draw at all.
     - blocker
     - The four loads are parallel units of one res_high_po_2p85 resistor. The schematic of the
       drawn core has no wire-load capacitors, and the sizing checks its 10 mdB match on the units.
     - drc and lvs of signoff/lna_core.toml; tests test_drawn_loads_are_whole_units_of_one_resistor
       and test_chosen_sizes_match_both_ranges_at_tt
   * - D4
     - lna/measure.py refused every corner that lna/prediction.csv did not name, so the crossings
       gave no figures.
     - major
     - The prediction is selected by process, supply, temperature and resistor corner, and the
       sizing predicts the four crossings too.
     - tests test_unnamed_corner_measures and test_corner_without_prediction_fails; make crossings
   * - D5
     - The sizing's tail, sinks, Cc and Rb were not the schematic's, and the schematic's tail had
       25 mV of VDS above VDSAT at ff_hot_lowvdd.
     - major
     - The sizing sizes the tail, sinks, Cc, Rb, the g1 replica resistor and the references, and the
       schematics carry them. The tail keeps at least 0.1 V of margin at every corner.
     - test test_schematic_carries_the_chosen_point; own row tail_margin_mismatch_lowvdd (10 samples
       at ff_hot_lowvdd)
   * - D6
     - The PMOS follower around the M2 copy is a feedback amplifier whose stability nothing showed.
     - major
     - The csloop bench injects test currents into the copy's gate and drain from outside the cell
       and takes the loop gain and phase margin from the two runs. The method recovers the margin of
       loops of 45 and 60 degrees.
     - own row cs_loop_margin at every corner; test test_loop_margin_of_known_loop
   * - D7
     - The kit scales each corner's threshold shift by the width of one instance, so a wide
       schematic M2 and its extracted fingers shift differently at ss and ff.
     - minor
     - M1, M2, the switches and their bias copies are single fingers in the schematics, the tables
       and the sizing.
     - test test_lone_finger_shifts_apart_from_a_wide_one_at_ss; the ac bench's path mismatch at
       every corner
   * - D8
     - Thin margins that extraction eats: S11 at ss_hot, and bias_settle at 0.91 us at ss_cold
       with M2's current last.
     - minor
     - The wiring on in is about 26 fF against a 100 fF budget. g2 overshot because in still rose
       while g1 settled; the g1 decoupling and Rb were reduced, which brings settling under 0.8 us
       at every corner.
     - rows s11_hg and bias_settle on the extracted core

Review of the drawn core and the model
--------------------------------------

The landed design was read again with lna_core drawn and the model fitted, and one reviewer then
read the plan for the other four blocks and the third range. The cases below are those that the
drawing of the other four blocks and the repairs after it cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``python3 -m lna.sizing --explore`` evaluated 583,200 points and stopped with "no CS switch
       count matches the paths within 10 mdB": trimming the CS switch's fingers alone left 37.6 mdB
       at best, and the committed trim had ended at MSWN 174 with Rsw/RBn 0.18 to 0.21, twice its share.
     - major
     - The low-gain trim takes RBn's unit count (its own and two either side) with both switches'
       finger counts from their floor (Rsw at most 0.1 RB at every corner) to twice it, and keeps the
       combination within 5 mdB whose switches stand least above their floor. Stage one runs on
       shared sub-grids, split into short functions. On this machine the whole space now ends in
       about 55 s, with 4.05 mdB in low gain and 0.05 mdB in high gain at tt, stage one at
       119,000 points/s (``python3 -m lna.sizing --explore``, 2026-12-24).
     - tests test_search_from_scratch_matches_both_ranges and
       test_search_from_scratch_ends_on_whole_counts (the whole search over a two-value space, end
       to end), test_grid_spreads_a_sub_grid_to_every_point
   * - E2
     - On a machine whose python3 is the distribution's (Debian's 3.13), pip refuses to install
       into it (externally-managed-environment), so ``make test`` stopped at its first step.
     - major
     - Both README commands create a virtual environment under build/ from whatever python3 is on
       PATH (with python3-venv from apt where ensurepip is missing) and run every Python step from it.
     - .ci/run of commit 864f6ac in a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an
       empty HOME (SIGNOFF PASS for all six configurations, make test 723 s)
   * - E3
     - The model's input admittance did not follow its load: at ss_hot in high gain its S11 at 1 GHz
       stood 1.7 dB worse than the transistors', since the CG current depended on v(in) alone.
     - major
     - A conductance and a capacitance from cgo to in and a capacitance from cso to in, fitted from
       the current that returns through the held input in the drains' own AC runs. The model
       bench prints the gain at 0.1 and 1 GHz and S11 at 1 GHz of the model and the transistors.
     - own rows model_s11_hg, model_s11_lg, model_gain_edges_hg and model_gain_edges_lg at every
       corner; tests in tests/test_fit.py and tests/test_model.py with known feedback terms
   * - E4
     - Cc's bottom plate (metal 3, about 5,000 um2) sat on in, some 85 fF to substrate by
       Magic's coefficients, more than half the pad, and no run had seen it.
     - major
     - lna_cscoup is drawn and extracted with the plate on in and on g2. On g2, S11 in high gain
       is 0.05 to 0.07 dB better and NF at 500 MHz 0.014 dB worse (design notes, "Coupling
       capacitor's bottom plate"), so the plate is on g2.
     - locked row nf_hg_500m_cscoup; rows s11_hg and nf_* with lna_cscoup extracted
   * - E5
     - After en rises M2's current stays above 1.2 times its final value for about 0.25 us and M1's
       overshoots too, but the datasheet gave no peak supply current, which sizes the regulator
       ahead of the lna.
     - minor
     - The enable bench prints the peak supply current after en and the time until it last stands
       above 1.2 times its final value, and the datasheet gives both at every corner.
     - tests test_enable_peak_and_time_above_its_share (bumps in both orders) and
       test_enable_without_overshoot_is_never_above; the datasheet's enable table
   * - E6
     - The stretch row (high-gain NF at most 3.8 dB at tt) was left open with no recorded attempt.
     - minor
     - Three attempts on the whole extracted circuit: the tail's noise, M2's gm, and both. Both
       together reach 3.77 dB but take 1.14 mA of the 12 mA row's 1.8 mA margin and some of the S11
       and step margins, so the design is kept and the row stays open, at 4.00 dB then and at 3.98 dB
       since the core was redrawn for capacitance.
     - row nf_hg_500m_stretch (printed, gates nothing); design notes, "Stretch row attempts"
   * - F3
     - Once the tail, followers and bias are extracted their device names are gone, so any current
       that a bench reads by device name there vanishes and bias_settle_bias, bias_settle and
       startup fail at every corner.
     - blocker
     - Every current that a bench reads inside a block comes from a labelled net (tail_src,
       sinkp_src, sinkn_src, beta_src, kick, pgate, cs_drain) through bench replicas, and each
       layout labels those nets.
     - test test_every_drawn_cell_keeps_the_nets_the_benches_read on the extracted netlists of
       every drawn cell (make extract); rows idd_hg, bias_settle and startup with the blocks
       extracted
   * - F1
     - A third switch scaled like the low-gain one hangs its drain capacitance on cgo and cso behind
       RC in high gain. With switches of 75 and 210 fingers the high-gain flatness at ss_hot grew
       from 1.18 to 1.81 dB (schematic).
     - blocker
     - Every switch is sized with its capacitance. The third switches are 45 and 100 fingers, and the
       low-gain switches went from 141 and 395 to 70 and 200 fingers. The third switch's gate comes
       from its own gate at vdd, not from the low-gain switch's inner node.
     - rows gain_hg, gain_hg_flat, lg_step and lg_step_core with the third segment drawn; design
       notes, "Third range switches"
   * - F2
     - A PMOS third switch wired to lo would turn on with lo low and swap the codes, and a switch
       sized at ss_cold is weakest hot.
     - major
     - The third switches' gate is hg OR NOT lo from a static gate of six transistors in lna_core.
       The switches are checked at ss_hot and ff_hot_lowvdd.
     - rows r3_step, s11_r3, code_hg_lo at every corner, r3_step_core and code_hg_lo_core on the
       drawn core; function bench rows function_r3_step and function_code_hg_lo over the four
       codes; fault r3_gate_decode_inverted
   * - F4
     - A range change moves the input by a few mV and the outputs' DC by hundreds of mV, and
       holding a tone through four changes at every corner would overrun CI.
     - major
     - The function bench walks the four codes with 20 ns windows. ``make rangechange`` times the
       change with the largest step (hg falling with lo high), not the slowest, at ff_hot and ss_hot
       with a 470 pF and a 1 nF block, outside CI. The datasheet gives the figures and says that a
       change that raises the gain settles more slowly on outn.
     - rows function_r3_step and function_code_hg_lo; the range-change record in the datasheet
   * - F5
     - The third range's NF comes out about 2.5 dB above low gain's, near 9 dB at the hot corners.
     - minor
     - The sizing predicts it at every corner. Its row is 9.5 dB, and the follower current is not
       raised for it.
     - row nf_r3_500m at every corner; the sizing's nf_r3_500m_db predictions
