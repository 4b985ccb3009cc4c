Design review
=============

The plan of arorangesar was reviewed before any circuit was drawn. The
reviewers worked concrete cases through it by hand and reported each fault
with the case that breaks it. The plan was then changed, and no limit of the
specification was eased. A second reading of the plan added two more cases
(9 and 10 below). The review of the first landing added cases 11 to 13, and
one reader's look at the shared switch decode added cases 14 to 17. Case 18
came from the CI run's CPU budget, case 19 from a second look at the
comparator clock, case 20 concerns the loads of the routed logic and case 21
the converter runs that stopped. Cases 22 to 25 came from the second
channel's plan and its first runs. The
table keeps every finding, what was done about it,
and the test or run that covers it now.

Severity is critical where the converter would not work, major where a limit
would be missed or passed wrongly, and minor where a stated rating or budget
would be exceeded without a failing row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A thin-oxide sampling gate at ss_cold (1.08 V, -40 C) with the input
       near 0.6 V sits in the dead band of both devices. Making it fast
       enough costs hundreds of micrometres of PMOS, a quarter of the array
       in parasitic capacitance and tens of femtocoulombs of injected charge.
     - critical
     - Bottom-plate sampling. The input and top-plate switches are sg13_hv
       transmission gates driven from VDDH through sar_lvlshift.
     - ``sampler`` bench, row track_error, every corner and both ranges
       (ss_cold included); rows code_error and code_error_typ.
   * - 2
     - The DAC's VCM switch (0.6 V) and the low-range VREFN switch (0.49 V)
       fall in the same dead band. Sized to work in thin oxide they load the
       MSB plate and the clock-to-DAC path heavily.
     - major
     - Every bottom-plate switch (sar_dacsw) is sg13_hv and gated from VDDH,
       sized by weight for Ron·C at or below 0.2 ns. Their junctions are part
       of the simulated reference charge.
     - ``sampler`` bench prints Ron·C of every bit's switches
       (``ronc_*_ns``); rows ref_settle and code_error at ss_cold, low range.
   * - 3
     - At ff_hot the follower's gm at fixed current drops to about 0.64 of
       its -40 C value. A follower sized for 400 ohm at ss_cold reaches about
       600 ohm, and VREFP - VREFN is 1.3 to 3.5 LSB off when the comparator
       fires after the b6 step.
     - critical
     - Follower output resistance at or below 300 ohm at ff_hot, reached by
       width at the same current, and the decision timing budgeted at both
       ss_cold and ff_hot with every delay counted. Bridges carry 0.1 ns into
       kit buffers, and t_d comes from current-starved stages biased from
       IBIAS.
     - Row ref_settle at ff_hot, both ranges (``adc`` bench); the ``loops``
       bench prints ``rout_vrefp_ohm``, ``rout_vrefn_ohm`` and
       ``rout_vcm_ohm`` at every corner.
   * - 4
     - At tt, high range, the sampler opens 0.7 to 1 ns after the CLK edge
       while the input moves 1.3 LSB/ns near its zero crossing. Ideal codes
       taken at the CLK edge leave 0.9 to 1.3 LSB that no offset and gain
       fit removes.
     - major
     - The ``adc`` deck records the top-plate switch opening of every
       conversion, and its post script takes the ideal code at that instant.
       The model will take the same aperture delay from its block runs.
     - ``scripts/adc_post.py`` and its tests; ``aperture_ns`` in every
       ``adc`` run; row code_error_typ. Row agreement once the model exists.
   * - 5
     - With top-plate sampling and the top-plate parasitic at its budget the
       DAC steps shrink by Ctot/(Ctot + Cp) while the input does not, so the
       converter's full scale lies 4.8 % below VFS and a trim measured on
       the references passes while the converter misses.
     - major
     - Bottom-plate sampling attenuates input and DAC alike, so the full
       scale equals 2 (VREFP - VREFN). The replica has at least 10 um² of
       gate so that sigma(VREFP - VREFN) stays within 1.7 % of the low range
       before trim.
     - Row vfs_trim (``trim`` bench, 20 samples at every corner and range);
       ``fs_fit_v`` against ``vfs_v`` in every ``adc`` run.
   * - 6
     - About 700 PSP instances and fast edges everywhere make a whole-converter
       run take many minutes, and nine of them compete with the trim, flow and
       layout checks for CI's time.
     - major
     - The tt run is timed and recorded beside the bench. The record starts
       from the operating point and judges the first conversion after reset,
       the run ends two clocks after the record's last word, and only the
       nodes that the post script reads are saved.
     - ``benches/README.md`` records the measured time of the tt,
       high-range ``adc`` run; CI's own duration.
   * - 7
     - At bcs and -40 C a 100 kohm ladder falls to about 90 kohm and VREF
       supplies 13.1 to 13.5 uA against 12 uA.
     - minor
     - The ladder is 160 kohm nominal.
     - ``vref_ua`` printed by the ``trim`` bench at every corner and sample.
   * - 8
     - At power-up, or with CLK stopped and RST_N low, a synchronous reset
       leaves the DAC controls at their power-up values, and HI = LO = 1
       would join VREFP to VREFN through two MSB switches.
     - minor
     - Reset is asserted asynchronously and released on a CLK edge. The
       switch decode in sar_dacsw maps HI = LO = 1 (and HI = LO = 0) to VCM.
     - The ``startup`` bench; the reset test of the logic in Icarus is not
       built yet and stands in the pending list.
   * - 9
     - In ngspice the SAR logic's outputs reach the DAC through a 0.1 ns
       bridge and a kit buffer, about 0.3 ns at ss_cold, while the routed
       block's clock tree, flip-flop and output buffer may take 0.8 ns. A
       constant-current delay chain gives about 3.0 ns at ss_cold, so the
       extra 0.5 ns would let the comparator fire before the DAC settles,
       with every row still passing.
     - major
     - t_d has a floor at ss_cold as well as a ceiling: the chain gives
       3.95 ns there (``delay`` bench at ss_cold, schematic). The flow will
       constrain the clock-to-output delay of trk, trk_top, hi and lo and
       the arrival of cmp, and the bridges will then carry the routed delay
       of each corner. That part waits for the flow and stands in the
       pending list.
     - ``delay`` bench, row td_floor_ss_cold (floor 3.4 ns at ss_cold).
   * - 10
     - The power row judges the ``adc`` deck, in which the SAR logic runs in
       d_cosim and draws nothing, so the macro could exceed 4 mW while the
       row passes.
     - major
     - The post script adds the logic's share to ``power_mw``. Until the flow
       reports the routed block's power at 120 MHz it adds the plan's
       0.15 mW budget, printed on its own as ``power_logic_budget_mw``. Reading
       the flow's report, and failing when it is missing, waits for the flow
       and stands in the pending list.
     - Row power (``adc`` bench at tt, high range).
   * - 11
     - A 24-sample record of another input at ss_cold, low range, stopped at
       2.015 us with "timestep too small, trouble with node vinp", and the
       standard record at ff_hot, low range, on the extracted array stopped
       at 889 ns with "timestep too small, cause unrecorded" while the
       comparator fired. A sign-off deck that converges only on the record
       it was tuned on hides failures.
     - major
     - The trapezoidal rule gives no damping to modes much faster than the
       step, so a stiff node can ring from step to step until Newton fails.
       Damped by xmu = 0.45 it still stopped a crossing at 14 ns (node vinp)
       and the 24-sample ff_hot record at 2.25 us, so the adc decks now
       integrate with second-order gear at reltol = 1e-3, which damps such
       modes. Its decisions agree with the trapezoidal runs' and it costs
       12 % more (benches/README.md, doc/failures.md). The step control
       follows trtol 2 in place of the 1 that the SAR logic's XSPICE device
       forces: trtol 3 stopped two CI runs with "timestep too small", and
       trtol 2 ran every sign-off, crossing and long record to its end
       (doc/failures.md, Attempts 5 and 6). The ss_cold input
       was not reproduced after the switch change; a second record of our
       own runs at both extreme corners.
     - ``make adc-long``: 24 samples of 3.05 MHz at 95 % FS, ss_cold and
       ff_hot, low range, results in benches/README.md; the six adc runs of
       CI.
   * - 12
     - The adc post script judged only the conversions of the record that
       had a readable code, so a missing EOC or a word cut off by the end of
       the run shrank the record and could pass.
     - major
     - A conversion without a code fails the run, naming the conversion.
       The record length comes from the deck, and a shorter record fails.
     - tests/test_adc_post.py: missing EOC, cut word, LSB-first bit order,
       short and unstated record length.
   * - 13
     - The sampler bench typed out again the level shifters, switches, DAC
       and wire loads of the top level, and loaded each top plate with a
       10 fF estimate of the comparator, so a change to the macro could pass
       the bench unseen.
     - major
     - The sampling network is one subcircuit, sar_sampling_network, which
       the top level and the bench share, and the bench loads the top plates
       with sar_comparator held in reset, the state in which it meets every
       sampling edge.
     - ``sampler`` bench, row track_error, every corner and both ranges.
   * - 14
     - With one decode for both capacitors of a bit, the nine whole-converter
       runs still cost about 13 to 15 CPU-minutes each, where the plan's CI
       budget needs 6. Reaching 6 would take about 390 transistors in the
       whole deck, while the converter without any level shifter or decode
       holds about 400.
     - major
     - Measured and recorded as out of reach with three attempts
       (doc/failures.md). The whole CI run is held to its 150 CPU-minutes
       with the measured budget table in benches/README.md.
     - benches/README.md budget table; ``time bash .ci/run``.
   * - 15
     - The array brought the P bit lines out at its south edge and the N ones
       at its north edge, so a switch cell shared by both capacitors of a bit
       needed 160 to 240 um of line or gate wiring around the array: the far
       b0 line would reach 45 fF and Ron·C 0.28 ns.
     - minor
     - Both sides' lines now leave at the south edge, each bit's pair of
       ports side by side, at 1.4 to 4.7 fF more per line.
     - LVS and the weights bench of the array; the sampler and adc benches
       on the extracted array.
   * - 16
     - Inside the switch decode, edges couple through the long-channel
       drivers and the series stacks, so some sg13_hv gates are kicked
       beyond their rails. The stress bench found max(\|VGS\|, \|VGD\|)
       0.367, 0.357 and 0.362 V beyond the rails at tt, ss_cold and ff_hot
       (XMPN1 of the smallest switch cells, gp lifted to 3.67 V as hib
       rises). Earlier scratch figures of 3.68 and 3.91 V were gate to bulk,
       which the inverted channel shields from the oxide.
     - minor
     - Not fixed. Three attempts (stack order, narrower pull-ups, charge
       dummies in the level shifter) cut the kick to 0.18 to 0.30 V at the
       cost of the decode's slow edges or of settling time, and none was
       kept (doc/failures.md). The row stays in signoff/pending with its
       figure.
     - The stress bench, rows gate_overshoot (0.1 V beyond the rails) and
       gate_rating (3.3 V, printed only).
   * - 17
     - The loops and startup benches kept the schematic's DAC wire loads on
       top of the extracted array, about 21 fF too much on the b6 lines and
       30 fF on each top plate.
     - minor
     - They carry only the route estimates from the array's edge now, as
       the sampling network does.
     - ``loops`` and ``startup`` benches at every corner.
   * - 18
     - CI ran the whole converter nine times, three of them only for the
       agreement row, whose agree bench ran the adc deck a second time at
       every corner. Moving the agreement into the adc bench as it stood
       would have kept the model's separate one-conversion run of the whole
       macro there, and a stop of that run would fail the main rows of a
       record that had met them.
     - major
     - The adc bench is a command bench that runs the deck once at each
       corner and range and takes the agreement from that record. It makes
       the model's short block runs first, so a failing block stops it
       before the long deck, and takes the model's whole-macro parameters
       from the record's own waves. The agree bench is gone, and CI runs
       the whole converter six times.
     - ``adc`` bench, rows code_error, eoc_missed, ref_settle, power and
       agreement; tests/test_adc_bench.py (parameters from a synthetic
       record, a missing signal or edge, a missing model record).

   * - 19
     - CLKC falls 1.9 to 2.3 ns after CLK falls but rises 3.36 to 3.98 ns
       after it rises, because the delay line's gate-capacitor loads sit in
       depletion on the rising ramps. With a 45 % clock, the shortest that
       the macro takes, CLKC is high for only 2.06 ns at ss_cold, and
       decision_time was judged against a fixed 2.3 ns instead of that
       window.
     - minor
     - The delay bench runs at 45 % duty and prints the falling delay,
       CLKC's high time and the time left between the latch's decision and
       the fall of CLKC. The own row decision_window holds that time to at
       least 0.5 ns, the extra regeneration of an input about 700 times
       smaller than the bench's 0.88 mV (75 ps per factor of e at ss_cold).
     - ``delay`` bench at every corner, row decision_window.
   * - 20
     - The logic's constraints loaded every output with 20 fF, while each HI
       and LO output drives 55 fF of level-shifter input and TRK and TRK_TOP
       41 fF, each with its route. The deck put a kit buffer behind every
       output bridge that the routed block does not have, so neither the
       flow's slack nor the deck's delays described the product.
     - major
     - The constraints load HI and LO with 80 fF, TRK and TRK_TOP with
       66 fF and EOC and DOUT with 50 fF. The flow's own repair now drives
       the DAC controls through buf_4 and buf_8 cells inside the block. The
       deck's buffers are gone, and each bridge ramps with the routed
       output transition of its corner behind the routed delay
       (benches/README.md).
     - Row flow_setup_slack and the 0.8 ns clock to output at the slow
       Liberty; the routed delays and ramps in the ``adc`` deck.
   * - 21
     - The 24-sample record at ss_cold, low range, stopped at 2.251 us with
       "timestep too small, cause unrecorded", and with the routed output
       ramps 6 of the first 12 record runs stopped the same way or with
       "trouble with node vinp". Every "vinp" stop came as CLKC rose while
       the array tracked: the comparator resolved its shorted top plates
       from microvolts, a metastable event that the logic never uses. The
       SR latch also began from its balanced solution at power-up. No
       junction was forward-biased at the ss_cold stop.
     - major
     - CLKC is held low while TRK is high (sar_delay's NOR driver with
       HOLD), its edge is squared up by two small stages, the decks start
       the latch decided and keep ngspice's trtol of 1 (doc/failures.md,
       Attempts 6 to 9 of the timestep stop). The decks solve with Sparse
       1.3 in place of KLU (Attempts 10 and 11). On it 1 of 43 runs still
       stopped, the small record at ff_hot, high range, at 1.058 us
       (2026-12-26), so the stop stays open in signoff/pending
       (converter_timestep_stop) with its failing element not named.
     - ``make records`` (five inputs, ss_cold and ff_hot, both ranges,
       benches/README.md) and every whole-converter run of CI; the stress
       bench's junction_forward_v.
   * - 22
     - The plan took the VCM driver's current (300 uA) for VREFP and VREFN,
       but ref_bias already runs VCM at a third of the followers' bias,
       100 uA, so there was nothing to take. With both arrays stepping
       together on the single macro's followers, VREFP - VREFN missed its
       settled value by 0.386 LSB at ff_hot and 1.665 LSB at
       fast_hot_low_supply (low range), far above the doubled 0.53 LSB the
       plan expected, because VREFN recovers from a push up only through its
       sink current.
     - critical
     - VREFP and VREFN run at 400 uA each in the dual (ref_follower
       parameters, the single macro keeps 300 uA), VCM at 100 uA. 500 uA
       would cost about 0.66 mW more than the 5.0 mW budget holds.
     - Rows dual_ref_settle (tt, high range) and dual_ref_settle_fast
       (ff_hot, low range); ``make dual``; the crossing run in
       benches/README.md.
   * - 23
     - The dual logic's 33 outputs in one d_cosim vector: ngspice's
       Verilator shim reads bit 32 as bit 0, so TRK followed DOUTB and both
       channels gave code 128.
     - critical
     - A 32-bit vector without trk; the deck drives TRK from trk_top, which
       the sequencer sets identically, through trk's routed delay.
     - Each channel's code error in the dual bench and ``make dual``.
   * - 24
     - Two sar_logic instances release reset on their own clock leaves; a
       scratch pair with 3 ps of clock skew failed 62 lockstep checks of the
       reset test, and I and Q then sit a clock apart for good.
     - major
     - One sequencer (reset synchroniser and state counter) for two
       registers (rtl/sar_logic_dual.sv), the single logic built from the
       same two modules.
     - Rows dual_logic_lockstep and dual_logic_reset_phases (RST_N released
       at 14 phases of the clock).
   * - 25
     - Splitting the logic into a sequencer and a register moved the single
       block's placement: at the slow Liberty the TRK ramp went from 0.40 to
       0.23 ns and the HI ramp from 0.15 to 0.26 ns, and every converter
       bench runs on these delays.
     - minor
     - Every converter bench of CI ran again on the new routed delays.
     - The CI run of this landing (README results).
   * - 26
     - The comparator_noise figures integrate the input pair alone and leave
       out the reset (kT/C) noise of DP/DN and XP/XN, so they read low.
     - minor
     - Noise labels narrowed in the datasheet, README and corners document.
     - No bench; documents only.

