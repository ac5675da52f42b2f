Design review
=============

The plan was checked before design against concrete cases worked through its equations, at the worst corner and with real loads, with nothing simulated. Sixteen findings (R1 to R16) changed the plan. A second reading of the plan and the specification gave five more cases (S1 to S5). The first whole-receiver runs gave four more (R17 to R20), found by reading the waveforms of ``stream`` at each corner and by rerunning the rectifier's bench with the transmitter's legs scaled, and a review of the plan as revised for them gave three (R21 to R23). The first run of the stock flow on the logic gave three more (T1 to T3), found in its timing reports at the slow and fast Liberty corners, and the logic was retimed for them. The table gives each failing case, its severity, the fix taken in the design, and the run in this project that covers it. A run named here is a bench of ``signoff/biax_tier.toml`` unless stated otherwise. A review of the signed-off receiver against a disturbed link and a fast, hot corner gave thirteen more (R24 to R27 and R34 to R36 from waveforms of ``stream`` and scratch benches, R37 to R41 and R43 from a review of the revised plan), which the disturbance work answers. R28 to R33, on timing margin, the BER and the model, belong to the timing and model work and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cross-coupled rectifier with DC gates is an LC oscillator across the tank, and a crowbar from the reservoir when both terminals sit at the same level. With 1.70 V held on the reservoir it draws 0.6 to 1.7 mA.
     - serious
     - Gates coupled to the opposite terminal through capacitors and biased below threshold.
     - ``quiescent`` (both coils attached, prints ``tank_swing_mv``), ``rectifier`` carrier-off case (``rect_off_ua``, ``tank_swing_mv`` at 1.95 V)
   * - R2
     - A clamp biased from the main reference is not ready when VRECT crosses 1.95 V at ff_cold, 22 to 31 ns after carrier-on.
     - serious
     - Clamp detector biased from VREF on a gate, working from 1.0 V. Since R19 the whole shunt is a proportional path at the clamp's own level, and the 85 mV/ns ramp case peaks at 1.61 to 1.68 V.
     - ``startup`` ramp case with the main bias held off (``clamp_ramp_peak_v``), ``stream`` ``rect_peak``
   * - R3
     - Without a soft start the pass device is fully on when the amplifier wakes and the rail follows VRECT above 1.38 V.
     - serious
     - Pass gate held at VRECT until the amplifier is biased, reference ramped from zero, release after the rail settles.
     - ``stream`` ``rail_max`` and ``release``
   * - R4
     - The regulator at 50 uA needs about 10 pF of Miller capacitance, which neither the area nor the start-up budget carried.
     - serious
     - Compensation sized, budgets redone.
     - ``stability`` at 50 uA and 0.8 mA
   * - R5
     - At ff_cold the shunt keeps sinking through each phase-reversal dip, the reservoir drops about 100 mV and the pass device starves the rail.
     - serious
     - Capacitor from VRECT to the pass gate, and the compensation current fed through a cascode node so the gate follows the reservoir. The droop after a 100 mV, 1 ns step fell from 75 mV to 10 mV at tt and 35 mV at ss_hot.
     - ``regulation`` ``rail_droop_mv`` (100 mV, 1 ns step), ``sequence`` strong-link case, ``stream`` ``rail_min``
   * - R6
     - A bridge sized at tt is too weak at ss, and reversals idle the rectifier about 20 % of the time.
     - serious
     - Bridge sized for 28 ohm a leg at ss_hot, never changed per corner.
     - ``stream`` at ss_hot and ss_cold, ``vrect_avg`` printed
   * - R7
     - The sampling phase moves with corner through the clock buffer and the MIM corner.
     - serious
     - Clock path of two inverters, CLK phase set in the middle of the window that every corner shares (2.9 ns in a 2.8 to 3.0 ns window at the slow corners, recorded in the README and the datasheet).
     - ``make phase``
   * - R8
     - DOUT captured on the edge that changes it, and INJ landing on the sampling edge.
     - serious
     - Capture and injection on the falling edge, constrained in the flow.
     - ``testmode``; ``flow`` slack rows (DOUT and INJ constrained in ``flow/biax_logic.sdc``)
   * - R9
     - A kit flip-flop at 1.28 V and -40 C needs about 2 ns from clock to output.
     - serious
     - Test-mode rail forced at 1.50 V (1.44 V slow, 1.56 V ff_cold).
     - ``testmode`` at vforce; ``flow`` slack rows at the slow and fast Liberty corners
   * - R10
     - A hard switch that pins the inputs to VREF, opened at a random carrier phase, leaves up to 180 mV of error.
     - serious
     - PMOS switch with about 20 kohm, averaging the carrier.
     - ``holdopen`` at four carrier phases (``first_bit_ok``, ``hold_residual_mv``)
   * - R11
     - A self-synchronising checker passes a stuck DOUT, and an injector held at one level biases the baseline.
     - serious
     - The checker counts seven zeros as an error, the injector idles with both drivers low.
     - ``logic`` bench stuck-DOUT cases (RTL, and the gate netlist in ``tests/test_logic.py``), ``testmode``
   * - R12
     - The quiescent bench held VRECT below the operating point.
     - minor
     - VRECT held at 1.80 V, and since R21 just under the clamp's level, at 1.55 V.
     - ``quiescent``
   * - R13
     - The start-up budget left out the load sink.
     - minor
     - Budget redone with the sink on.
     - ``stream`` ``release`` at ss_hot and ss_cold
   * - R14
     - Two 1 Mohm bias resistors do not fit a 40 um core.
     - minor
     - Core planned at about 60 x 60 um. The drawn core is 60 x 56.75 um with both 1.3 mm resistors as serpentines.
     - ``signoff run signoff/sense_amp.toml`` (``sense_amp.area_um2``)
   * - R15
     - In test mode VRECT is only back-fed from the forced rail, too low for the main bias, so a POR biased from it never releases.
     - serious
     - The POR runs from VRAIL and biases itself from VREF.
     - ``testmode`` at every corner, ``release_ns`` printed
   * - R16
     - Bias currents drawn from VREF through its 1 kohm source shift the rail by 29 to 58 mV.
     - serious
     - VREF drives gates only.
     - ``quiescent`` ``vref_ua``, ``regulation`` ``rail_v``
   * - S1
     - AC-coupled rectifier gates swing below VSS and above VRECT, so gate to drain reaches about 2.4 V at ff_cold.
     - serious
     - Superseded by R18 and R22. The clamp level is now about 1.60 V and the switches and gate coupling are sized by the stress rule. The clamp's wider follower raises its level when hot and NMOS followers on nbias hold each switch gate's low end, so the stress is met in the block bench at every corner and crossing and in the stream at every corner.
     - ``stream`` ``rect_stress_v``, ``rectifier`` ``rect_stress_v``
   * - S2
     - A 10 pF Miller capacitor on a 30 uA tail slews the rail at 3 mV/ns, so the rail needs over 400 ns to come up.
     - serious
     - Start-up boost of the amplifier tail, held until release and faded over some tens of ns, with the compensation moved to a cascode node so the rail no longer follows the reservoir.
     - ``stream`` ``release`` (206 ns at tt), ``sequence``, ``quiescent``
   * - S3
     - The first captures after reset hold decisions made before injection, so a part whose idle decision is 1 counts an error.
     - serious
     - The checker ignores the first 16 captures.
     - ``logic`` bench with the idle decision at 0 and at 1 (RTL and gate netlist)
   * - S4
     - With mismatch a release threshold near 1.25 V can lie above a good rail, which then never releases.
     - serious
     - Release threshold lowered to about 1.16 V, the POR added to ``regulation``. The crossed corners later moved the rising threshold to 1.23 V, which still releases at every seed.
     - ``regulation`` ``por_margin_v`` over 30 seeds
   * - S5
     - No bench uses the extracted sense-amplifier core, so a layout fault would pass every row.
     - serious
     - The core is drawn by ``layout/sense_amp.py``. Its own configuration of kind analog checks DRC, LVS and the offset of the extracted netlist, and the receiver's configuration names the same layout, so ``stream``, ``offset``, ``holdopen`` and ``testmode`` simulate the extracted core.
     - ``signoff run signoff/sense_amp.toml``, ``signoff run signoff/biax_tier.toml``
   * - R17
     - The bench's bridge, sized for 28 ohm a leg, starves the slow corners. With the reservoir held at 1.6 V the first-cut rectifier delivered 0.57 mA at ss_hot and 0.70 mA at ss_cold against the 0.68 mA needed, so the receiver released at 589 and 612 ns with the rail at 1.168 V.
     - serious
     - Legs of 300 um PMOS and 80 um NMOS with the buffers scaled with them, the same at every corner. This changes the bench, not a limit.
     - ``stream`` rail, release and bits at ss_hot and ss_cold, ``rectifier`` ``rect_current_ma`` at every corner
   * - R18
     - The reservoir's level, not the 1.95 V limit on VRECT, sets the rectifier's device stress. With the clamp at 1.72 V the off switch saw the reservoir, both conduction drops and half the terminal swing on its gate, 2.29 V at tt and 2.40 V at ff_cold.
     - serious
     - Clamp level lowered to about 1.60 V, switches sized to drop at most about 0.15 V at 5 mA, and VRECT plus one switch drop plus the coupled gate swing less the gate bias kept under 1.95 V for each off switch.
     - ``stream`` and ``rectifier`` ``rect_stress_v`` at every corner
   * - R19
     - The clamp's fast path tripped and released instead of clamping. At ff_cold VRECT saw-toothed between 1.70 and 1.95 V with a period of about 10 ns, and the 85 mV/ns ramp case peaked at 2.02 to 2.10 V.
     - serious
     - A fast path that acts in proportion to VRECT at full shunt current within about 1 ns and conducts nothing below its level.
     - ``stream`` ``rect_peak`` and ``rect_stress_v`` at ff_cold, ``startup`` ``clamp_ramp_peak_v``
   * - R20
     - A starved reservoir collapsed when the regulator started. At ss_cold VRECT fell from 1.65 to 1.05 V when the soft start began to charge the output capacitor and the 0.5 mA sink.
     - serious
     - Follows from R17. The start-up budget was redone from the measured link current.
     - ``stream`` ``release`` and ``rail_min`` at ss_cold and ss_hot, ``sequence``
   * - R21
     - With the clamp at 1.60 V a quiescent bench that holds VRECT at 1.80 V reads the shunt's current, several mA. Block benches at the corner's vrect (1.85 V at tt, 1.90 V at ff_cold) run the regulator above its new working level.
     - serious
     - ``quiescent`` holds VRECT just under the clamp's level. Own rows judge the regulator's loop and rail at VRECT of 1.45 and 1.65 V.
     - ``quiescent``, ``stability`` and ``regulation`` rows at VRECT 1.45 and 1.65 V
   * - R22
     - A fast path that trips 100 mV above the loop level puts the start-up plateau above the stress rule, 2.06 V at a VRECT of 1.70 V with a 0.2 V switch drop.
     - serious
     - The fast path acts at the loop level, and each switch drops at most about 0.15 V at 5 mA.
     - ``stream`` ``rect_stress_v`` and ``rect_peak`` at ff_cold, ``rectifier`` ``rect_stress_v``
   * - R23
     - A shunt whose current a slow loop holds keeps about 4.5 mA through each 1.3 ns reversal dip at ff_cold, so the reservoir loses about 100 mV a reversal.
     - serious
     - The shunt is a fast proportional regulator that carries the whole shunt current, with the reference loop trimming only its DC point.
     - ``stream`` ``vrect_min`` and ``rail_min`` at ff_cold and tt
   * - T1
     - Every register ran on the falling edge, so INJ left the registers 2 ns after the rising edge and, behind the gated tree's 1.3 to 1.65 ns and a 1.3 ns flip-flop at ss_n40C_1v44, reached the pins about 0.8 ns after the next sampling edge.
     - serious
     - The generator and the INJ registers run on the rising edge behind their own reset synchroniser, so INJ settles most of a period before the next sampling edge.
     - ``flow`` ``setup_slack_slow_ns`` and ``hold_slack_fast_ns`` (INJ constrained against the rising edge), ``logic``, ``testmode``
   * - T2
     - At ss_n40C_1v44 a falling-to-falling cycle holds about three gates after a reset flip-flop's 1.3 ns and 0.83 ns of setup. The check, the saturating increment and the scan multiplexer of the error counter in one cycle missed setup by 3.08 ns.
     - serious
     - Prediction, all-zero detection and mismatch registered, a 16-stage warm-up thermometer, the counter's low nibble carry looked ahead one cycle with a sticky saturation flag, and scan from a copy of the count.
     - ``flow`` ``setup_slack_slow_ns``, ``logic`` (saturation and scan cases)
   * - T3
     - DOUT settles up to 2.0 ns after the rising edge, and the scan hold multiplexer in front of the capture register left it 0.21 ns short at ff_n40C_1v56, while SCAN_OUT, launched on the falling edge, had 0.9 ns to reach a strobe 1.0 ns before the rising edge.
     - serious
     - DOUT is captured on every falling edge with no multiplexer, and SCAN_OUT is strobed at the next falling edge, as the testmode bench reads it.
     - ``flow`` ``setup_slack_fast_ns`` and ``setup_slack_slow_ns``, ``testmode``
   * - R24
     - The regulator did not recover from dropout. With the link weakened after release at ff_cold the rail sagged only to 1.24 V, so RAIL_OK and rail_up stayed high, and on the return the 12 uA tail slewed the pass gate at about 2 mV/ns and the rail reached 1.816 V with RAIL_OK high.
     - serious
     - A reservoir detector in the reset takes RAIL_OK and rail_up low once armed, and rail_up low re-arms the regulator's boost and soft start.
     - ``gap`` at ss_hot and ff_hot (``gap_rail_min``, ``gap_rail_max``, ``gap_rerelease``, ``gap_first_bit``), the gap and weak-spell cases of ``sequence``, ``make gaps``
   * - R25
     - The clamp's raise-only trim wound up in any dropout, from 0.24 to 1.30 V in 200 ns, and on the return the reservoir peaked at 1.878 V, which puts the switches near 2.1 V.
     - serious
     - The trim integrates only while the shunt conducts and is held at zero while rail_up is low.
     - ``gap`` ``gap_rect_peak``, ``gap_rect_stress`` and ``gap_return_excess``, weak-spell case of ``sequence``
   * - R26
     - The rectifier's stress case held the reservoir at a 1.60 V source, below the clamp's real level at cold and skewed corners, and sf and fs were never run at a temperature end.
     - serious
     - The stress case holds the reservoir with the clamp alone, and the crossings gain sf and fs at -40 and 85 C.
     - ``rectifier`` ``rect_stress_v``, ``make crossed`` (doc/corners.rst)
   * - R27
     - With VREF late the reset released with the rail at 1.181 V, and before the rail rose VREF forward-biased the hold switches' sources into the VRAIL well, about 40 uA.
     - serious
     - VREF settled before carrier-on is an operating condition. The hold switches sit in an n-well of their own on VREF.
     - late-VREF case of ``sequence`` (recorded), ``sequence`` ``vref_off_ua`` and ``vref_on_ua`` rows
   * - R34
     - No schematic carried the switches' contact and strap resistance, which adds 24 to 32 mV or more to the stress at the 15 to 20 mA peaks.
     - serious
     - The rectifier's schematic carries two contact columns (0.84 and 0.78 ohm a PMOS drain and source, 0.32 and 0.29 ohm an NMOS one) and the planned straps, and the clamp's shunt its own; stress is read inside them.
     - ``stream`` ``rect_stress``, ``rectifier`` ``rect_stress_block``, ``gap`` ``gap_rect_stress``
   * - R35
     - The loopback rows could not fail: SCAN_IN was tied low, the chain reset to zero and the bits were counted from clock edges.
     - serious
     - ``testmode`` shifts a pattern in on SCAN_IN that must come back behind the error count and a count of checked bits kept by the logic. A planted fault wires INJ_N to INJ_P.
     - ``testmode`` (``loopback_errors``, ``loopback_bits``, ``loopback_pattern``), fault ``injection_common_mode``
   * - R36
     - No locked corner was fast and hot. ``stream`` at ff, 85 C with a 1.98 V driver gave 1.962 V of switch stress.
     - serious
     - A fifth locked corner, ff_hot.
     - every row at ff_hot
   * - R37
     - No threshold on the regulator's gate drive separates dropout from normal operation.
     - serious
     - Loss of the rail is taken from a VRECT tap against VREF at about 1.41 V with hysteresis, armed once RAIL_OK is high and ignored in test mode.
     - ``gap`` ``gap_rail_min`` at ss_hot and ff_hot, ``stream`` ``release``
   * - R38
     - An upper reset threshold of 1.35 V as a window would hold RAIL_OK low in test mode and cut signed-off streams, and a tap on the untripped divider reads 1.229 V.
     - serious
     - The upper threshold only withholds release, is ignored while TEST_EN is high, and is tapped on the divider as it stands before release.
     - ``testmode`` at every corner, overshoot case of ``sequence``
   * - R39
     - A trim held through a dropout makes the return higher than the first start, near 1.95 V of stress at ff_hot.
     - serious
     - The trim is held at zero while rail_up is low, so every start is caught untrimmed.
     - ``gap`` ``gap_return_excess`` and ``gap_rect_stress``
   * - R40
     - A 0.5 ohm switch path is out of reach; two contact columns give 1.6 and 0.6 ohm.
     - serious
     - Two columns and their resistance in the schematic, with the margin found in the clamp's level over temperature.
     - ``rectifier`` and ``stream`` at every corner and crossing (doc/corners.rst)
   * - R41
     - A fifth corner, gaps and misalignment runs would take CI past 240 core-minutes.
     - serious
     - The 40 ns gap runs in CI at ss_hot and ff_hot only, longer gaps in ``make gaps``, whole-receiver benches first, and CI prints each run's time.
     - ``.ci/run`` bench times
   * - R43
     - The fifth corner had no model-agreement row or goal, and the offset row listed four corners.
     - minor
     - Both are in the lock.
     - ``model`` and ``offset`` at ff_hot
   * - R42
     - A flip-flop taking DOUT on the falling edge missed its setup: 38 errors in 147 bits at ss_cold.
     - serious
     - Capture on the next rising edge, and a 0 bypasses the SR latch.
     - ``stream`` ``bit_errors``, ``holdopen`` ``reversal_capture``, ``flow``
   * - R21b
     - With the clamp's trim where a start at 1.55 V leaves it, the quiescent current read 183.1 uA at tt.
     - minor
     - Trim enable four times wider, 2 um tail: 175.2 uA.
     - ``quiescent``
