=====================
epicol design review
=====================

The plan of the column was reviewed before design work by reading and hand
calculation against the specification. The faults below were found with a
failing case each. The plan carries every fix, and each fix is covered by a
bench, a run or a test of this project.

1 Plan review
=============

The table lists each fault with its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pixel of g5v0d10v5 devices resets the column near 1.0 V at tt and
       0.6 V at ss_cold, and its follower is off with gates at vddl, so a
       1.0 V gain-1 step falls under the sink floor.
     - breaks function
     - RST, follower and SEL of nfet_05v0_nvt, TX of g5v0d10v5, row lines at
       vdda from a bench row driver
     - modes and ramp print col_reset_v and col_lowest_v at every corner
   * - R2
     - In phi2 and the hold sum has no DC path, so the operating point
       before .noise, .ac or a loop-gain run puts the OTA at a rail.
     - false figures
     - A bench-only inductor from ota_out to sum, and the bench fails unless
       .op puts sum within 10 mV of vref
     - noise, stability and psrr, each with that check
   * - R3
     - The model adds kT/C noise that the transient lacks, and a schematic
       gain misses the extracted coupling and the buffer gain.
     - breaks model
     - Agreement run with noise and mismatch off, parameters from a
       two-point run of the same netlist at the compared node
     - model bench at every corner (row model), which takes gain, offset,
       shift, time constant and noise from transistor runs of the same
       corner with noise and mismatch off, and the model noise test in
       tests/test_model.py
   * - R4
     - The 1:6 sink mirror passes its reference noise with a gain of 6, and
       with the OTA terms recomputed the total reaches 218 uV at ff_hot.
     - breaks noise
     - Mirror gate low-pass below 100 kHz, Cload for C_L,eff near 0.3 pF, a
       1/f line, Cu to 190 fF as the lever for the stretch row
     - noise bench, which prints every term with the sink term
   * - R5
     - The offset reaches the output once, so it is v_os/8 at the input, and
       first-cut areas give about 0.88 mV against 1.0 mV.
     - costs margin
     - Equation corrected, OTA areas for sigma(v_os) of 4 mV, C2 to vref in
       phi1 as the fallback
     - offset bench, 30 fixed-seed samples at each of the five corners,
       in CI (row offset)
   * - R6
     - In the hold C1 floats and beta reaches 0.91 at gain 1 on a light
       load, which leaves about 21 degrees of phase margin.
     - costs margin
     - Hold at gains 1 and 8 added to the stability configurations, Cload
       sized for the gain-1 hold
     - stability bench, worst of phi1, hold at gains 1 and 8, and phi2 at
       gains 1, 4 and 8
   * - R7
     - A one-row gain bench counts the pedestal q_inj/C2 as gain and reports
       +1.1% for a true -0.3%.
     - false figure
     - Gain from the slope of two CDS rows at the same gain (0 and 125 mV)
     - gain bench with scripts/cds.py
   * - R8
     - A level shifter sized at the lock's corners does not flip at ss,
       -20 C, vdda 3.6 V and vddl 1.62 V.
     - breaks function
     - Flip margin of 1.5 at that pair, kept as a row if it fails
     - clock driver bench at that crossing, in CI (row
       flip_margin_crossing); the other blocks at the crossings by
       `make crossings` (doc/crossings.md)
   * - R9
     - An asynchronous gain change from 01 to 10 with skewed bits latches 00,
       a gain-1 row with gain_invalid low.
     - breaks function
     - Two-flop synchroniser, a code latched only when stable for two cycles
       (seven since R11 and the short-11 case in
       doc/failures/gain-pin-short-eleven.md)
     - gain_skew bench in the column (rows gain_skew and
       gain_skew_invalid at tt), and the sequencer bench in verif/ with
       skews of one to four and six cycles at every cycle of a row (row
       sequencer_bench)

2 Second review
===============

A second reading of the plan found one more case, entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No configuration checks the drawn core. An LVS mismatch in the
       capacitor array, or extra capacitance at sum that slows settling
       past 0.1% in 1 us, passes, because noise and settling load the
       schematic leaves.
     - rows pass falsely after layout
     - One configuration of kind analog each for ota, sc_switches and
       sc_caps, with DRC, LVS and extraction. Once drawn, the noise,
       settling and model benches load the extracted leaves through the
       layout keys of signoff/epicol.toml.
     - the three configurations signoff/epicol_ota.toml,
       epicol_sc_switches.toml and epicol_sc_caps.toml

3 Layout, model and sequencer plan
==================================

The plan's layout, model and sequencer sections and the first landing were
read against cases that the benches of that landing did not contain. The
table lists the seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The OTA alone in unity feedback with Cload and the buffer crosses at
       29.8 MHz with 60.2 degrees at ff_cold, and 2 fF on each fold node
       takes it under 60, a phase that never occurs in the column.
     - false failure
     - The OTA row is the gain-1 hold, the worst phase that occurs, with
       8 Cu of feedback, C1 floating, Cload and the buffer into 1 pF
     - ota_loop bench of signoff/epicol_ota.toml on the extracted OTA, at
       every corner
   * - R11
     - gain_in from 01 to 10 with bit 0 falling two cycles before bit 1
       rises, near cycle 76, latches 00, and the next row runs at gain 1; a
       two-cycle 11 raises gain_invalid for a row.
     - breaks function
     - A code is latched only after gain_sync has held it for seven
       cycles (six at first, which let an 11 of 5.6 cycles on the
       asynchronous pins through); the gain pins may be skewed by up to
       four cycles (200 ns)
     - gain_skew bench in the column at tt, rows gain_skew and
       gain_skew_invalid, the sequencer bench (row sequencer_bench), and
       the planted fault sequencer_latch_first_flop
   * - R12
     - A model fed the nominal ramp misses by 170 to 219 mV, because the
       pixel's conversion gain moves the top step from 104 to 153 mV, and
       out in the hold lies 15 to 39 mV below its phi2 level.
     - breaks model
     - The model reads each row's measured col levels and is compared at
       sample_sig only
     - model bench (row model), which reads col at the fall of phi1 and at
       sample_sig in the extracted column's ramp and compares out at the
       sample_sig instants only
   * - R13
     - An array row against 8, 2 and 1 measures a + b + c, which no code
       selects, and a C2c unit wired into C2b still reads 8, 2 and 1.
     - false figure
     - Gains 8, 4 and 1 from a, a + b and a + b + c + d, with the
       unselected sections on sum and the selected ones on ota_out, as
       the switches set them
     - caps bench of signoff/epicol_sc_caps.toml on the extracted array,
       and the planted fault sc_caps_unit_wrong_section
   * - R14
     - S_in settles to 0.1% in about 110 ns of the 1 us, so a settling row
       on the switches fails only where LVS already does.
     - row catches nothing
     - The switch row is the sigma of the input-referred pedestal of S_rst
       and its dummy at gain 8 over 30 seeded samples
     - switches bench of signoff/epicol_sc_switches.toml on the extracted
       switches, at every corner
   * - R15
     - With vdda up and vddl at 0 every shifter's inner node sits near
       vdda/2, vdda draws 160 uA at tt, S_rst and S_in are both on, and
       selb and selb_b are both low.
     - breaks function at power-up
     - A detector in the clock driver raises park while vddl is below
       about 0.8 V and pulls each shifter to its rest (phases off, C2
       sections parked), with no crowbar current
     - supply_order bench at every corner (rows supply_order_parked and
       supply_order_first_row) and a clock driver powered up without vddl
       in the clock driver bench (rows rest_current and rest_parked)
   * - R16
     - 10 mV at 100 kHz on vdda over ten rows at gain 8 gives 112 to
       115 uV rms row to row at the input (36 dB), where .ac in a static
       phi2 gives 41 dB.
     - false figure (stretch row)
     - The psrr bench runs eleven rows with the ripple on vdda and a clean
       pixel supply, and reads the row-to-row spread of the phi2 level
     - psrr bench (stretch row psrr)

4 Comparator plan and robustness of the column
==============================================

The plan's sections for the remaining leaves and the single-slope
comparator were read against the landed figures, and the landed column was
run against cases outside its benches. The table lists the ten findings.
R17 to R21 concern the comparator, which is not built yet; their covering
benches belong to the comparator's step and are named here as planned.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With x on A1's inverting input and a rising ramp, one output
       inverter makes cmp fall at the crossing, and a latch that holds once
       cmp rises reads about 1023 in every column.
     - breaks the ADC
     - Two output inverters on vddl, and the direction of o1, o2 and cmp at
       the crossing written in the plan
     - planned: one conversion at tt printing the cmp edge, and the
       adc_function row of the comparator step
   * - R18
     - At the ramp reset cmp falls again and the latch follows the counter;
       cmp during trk is undefined; an overrange row never flips.
     - breaks the ADC
     - Latches open only inside conv and before the first rising edge of
       cmp, the counter stops at 1023, codes pass to a readout register at
       the end of conv
     - planned: the code latch bench in Icarus, and the count taken from
       the first rising edge of cmp inside conv in the analog benches
   * - R19
     - The gain-8 ramp reaches 1.19 to 1.21 V above dark at out at ff, past
       a ramp that ends at dark + 1.070 V, so step 9 never flips.
     - breaks the ADC
     - The ADC benches scale the pixel charge by each corner's measured
       conversion gain, so the nine steps span 1.0 V at ota_out
     - planned: adc_function at every corner, adc_overrange
   * - R20
     - conv is decoded from the next row, so the last row of a burst gets
       48 counts and a restart converts a stale auto-zero.
     - breaks the ADC
     - conv from a 64-cycle count of its own started when trk falls, busy
       held until it ends, code_valid with the converted row's gain
     - planned: the sequencer bench with start released at each cycle
   * - R21
     - An out at vdda takes x to -0.61 V at ff_hot and forward-biases the
       n+ of S_az for the whole ramp.
     - junction forward biased
     - A clamp on hp while trk is high, vcmp at 1.5 V, nothing p+ on x
     - planned: adc_overrange at ff_hot printing the lowest x
   * - R22
     - In one CI run Yosys and yosys-abc waited on each other for
       9 minutes after ABC had written its result, and the flow bench
       would have reached its 30-minute limit.
     - fails CI at random
     - flow/run.sh runs synthesis as a step of its own under a limit of
       300 s, retries it once after a hang and says so, and fails after a
       second hang
     - tests/test_flow_bounded.py (hang once, hang twice, a child that
       would outlive the step, a step that ignores TERM, garbled calls);
       doc/failures/flow-synthesis-hang.md
   * - R23
     - A hot pixel at gain 8 rails the OTA and holds sum about 1.0 V below
       vref into the next phi1, and a dead pixel pulls sum 0.64 to 0.86 V
       below vref; while col sits under the sink's floor the sink's
       filtered gate drifts and costs -0.5 to -2.5 mV at the next row.
     - junction forward biased, next row wrong
     - A PMOS and NMOS diode stack from ota_out to sum returns the OTA to
       its range within a hot row and keeps cin above -0.04 V. Its middle
       node is reset in phi1 and held by a PMOS capacitor. A switch
       in the sink isolates the mirror gate's filter while the sink is out
       of saturation, and a PMOS in the sink pulls col down while it
       stands near vdda. The lowest sum in a hot row (-0.571 V at ss_cold,
       -0.644 V at ff_hot) is still missed and pending
       (doc/failures/overrange-sum-clamp.md, sink-gate-defect-drift.md and
       overrange-stuck-high.md).
     - rows overrange_sum_min and overrange_next_row at ss_cold and ff_hot
       (overrange bench)
   * - R24
     - After vdda ramps up in 20 us with vddl present, the sink's gate
       low-pass conducts only near vdda = 2 V, and the second full row
       reads its gain -4.8 % (ss_cold) and -2.1 % (ff_hot) off.
     - first rows wrong after power-up
     - A switch MU in the sink ties the mirror gate to its reference
       while vdda rises and lets go about 2 us after the ramp ends. A
       206 fF capacitor from vdda senses the ramp, so nothing draws current
       with vdda steady (doc/failures/sink-gate-slow-start.md).
     - rows power_up_row2 at ss_cold and ff_hot and power_up_row2_3v0 at
       ff_hot with vdda 3.0 V (power_up bench)
   * - R25
     - With both bench currents at 0.8 uA at ss_hot the OTA's unity-gain
       frequency falls to 23.5 MHz and settling to 0.121 %.
     - breaks settling at a 20 % bias error
     - The OTA's tail raised from 10 to 12 units and each sink side from
       10 to 12, so the pair keeps at 0.8 uA the gm it had at 1 uA. The
       drawn OTA follows (doc/failures/ota-bias-margin.md).
     - function, gain and settling rows at ss_hot and ff_cold with
       bench_current 0.8 and 1.2 uA, and the tt current at 1.2 uA
   * - R26
     - col was given to 2.6 V, where at 3.0 V the sink's pull-down draws
       current; power-up for any ramp.
     - misleads users
     - col to vdda - 1.0 V; power-up ramps of 20 us or longer
     - power_up bench; pull-down currents in overrange-stuck-high.md
