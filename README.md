# epicol

epicol is one column readout channel for a CMOS image sensor on SKY130. A
switched-capacitor correlated-double-sampling amplifier with gains of 1, 4
and 8 reads a 4T pixel through its column line. A PMOS source follower drives
the result into a 1 pF ADC load. The analog blocks run at 3.3 V on g5v0d10v5
devices and cap_mim_m3_1 capacitors, and a 1.8 V sequencer sets the phases of
a 4 us row. The summing-node switch opens on an early phase, ahead of the
input switch, so that its charge is the same in every row and CDS removes it.

## 1 Block diagram

The column is built from six xschem leaves, joined in spice/column.spice.

```
                 S_in (sin)          sum                   ota_out
 pixel --- col --o/o---||C1||---------+------[- ota ]-------+------[buffer]--- out
 (bench)    |                         |  vref-[+    ]       |                   |
         [sink]                       +---||C2 bank||-------+  Cload          1 pF
            |                         +------o/o------------+
          isink                             S_rst (phi1e)

 phi1, phi2, gain[1:0] (vddl) --> [clock_driver] --> phi1e, sin, selb, selcd (vdda)
 sequencer (rtl/sequencer.sv, d_cosim in the benches) --> phi1, phi2, gain, sel, rst_px, tx
```

| Leaf | Contents |
|---|---|
| sink | cascoded 1:6 NMOS mirror from isink, wide-swing cascode bias, mirror gate low-pass, a switch that holds the gate while the column is under the sink's floor, a start-up tie of the gate while vdda rises, a pull-down while the column stands near vdda |
| ota | PMOS-input folded cascode, self-biased cascode bias with start-up device |
| sc_caps | C1 = 8 Cu, C2 bank 1 + 1 + 2 + 4 Cu (Cu 125 fF), dummy ring, Cload |
| sc_switches | S_in transmission gate, S_rst with its dummy, select and short switch for each C2 section, a diode stack from ota_out to sum that keeps the OTA in its range after a saturated pixel |
| clock_driver | level shifters from vddl to vdda, early phase phi1e, phi1e never with phi2, gain decode, a rest with phases off and C2 sections parked while vddl is absent |
| buffer | PMOS source follower in its own n-well with its bulk on its source, PMOS current source |

The bias currents isink and ibias are 1 uA each and may lie anywhere from
0.8 to 1.2 uA, as from a plain on-chip reference. The column is specified
over that range (section 3.2).

## 2 Gain pins

gain_in[1:0] is asynchronous to the sequencer clock and passes through two
flops. A code is latched at the start of a row only after the synchronised
code has been unchanged for seven cycles, else the old code is kept. The two
bits of a change may be skewed by at most 4 cycles (200 ns) at 20 MHz. A
skewed change then reads the old or the new gain, never a third, and an 11
on the pins for fewer than six cycles never raises gain_invalid. Because the
pins are sampled, a code held for a little under six cycles can be seen on
six clock edges, which is why the count is seven
(doc/failures/gain-pin-short-eleven.md). The gain_skew bench makes a skewed
change in the column, and the sequencer bench makes every such change at
every cycle of a row (design review R9 and R11).

A change late in a row is taken one row later. A new code is latched at a
row start only if it reaches the pins 8 cycles (400 ns) or more before the
clock edge that starts the row: two cycles pass in the flops and six in the
count (rtl/sequencer.sv, STABLE_CYCLES). This is the gain pins' setup time.

## 3 Results

### 3.1 Rows of the specification

Every figure below comes from one run, called run D here: `.ci/run` on a
clean clone of commit dd9d37b with an empty HOME, which runs `signoff run`
on each configuration in signoff/ at the five corners of the
specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V,
85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C). The OTA, the
switches and the capacitor array are simulated from the netlists that Magic
extracts from their layout (parasitics "c"), and the sink, the buffer and
the clock driver from their xschem schematics. signoff marks such a row "on
the schematic" because some of its leaves are. The worst column gives the
worst value over the corners that the row names, and the corner where it
falls. doc/datasheet.md was written by scripts/datasheet.py from the records
of the same run, and lists every row. Run D took 6 min 56 s, of which
`signoff run signoff/epicol.toml` took 315 s. On a clean clone of commit
2ab50d4, which differs from dd9d37b only in documents, .ci/run passed again
in 6 min 58 s with the same figures in every row.

epicol_ota, epicol_sc_switches and epicol_sc_caps ended SIGNOFF PASS.
epicol ended SIGNOFF OPEN, because one row of the project, overrange_sum_min
(section 3.2), is missed and stands in signoff/pending. Every other row
that gates was met, and the two stretch rows were missed as before. The
table lists the rows of the specification.

| Row | Limit | Worst, run D | Corner | Range over corners |
|---|---|---|---|---|
| function_tt: ramp steps read at gains 1, 4 and 8 | at least 27 | 27 | tt | tt only |
| function: 9-step ramp at gain 8 | at least 9 | 9 | all | 9 at every corner |
| inl: ramp at gain 8 | at most 0.1 % | 0.0271 % | ff_hot | 0.0013 to 0.0271 % |
| gain: error of gain 8 against C1/C2 | at most 1.5 % | 0.354 % | ff_hot | 0.257 to 0.354 % |
| settling: largest error from 1 to 2 us after a 1 V step, into 1 pF | at most 0.1 % | 0.068 % | ff_cold | 0.024 to 0.068 % |
| offset: input referred, sigma of 30 samples | at most 1.0 mV | 0.458 mV | ss_hot | 0.419 to 0.458 mV |
| noise: input referred at gain 8 (estimate) | at most 220 uV rms | 183.7 uV rms | ff_hot | 141.6 to 183.7 uV rms |
| noise_stretch (stretch, gates nothing) | at most 150 uV rms | 183.7 uV rms, missed | ff_hot | 4 of 5 corners over |
| stability: worst phase margin | at least 60 deg | 69.5 deg | tt | 69.5 to 70.3 deg |
| startup: bias and OTA after vdda ramps up | at most 10 us | 1.56 us | ss_hot | 1.03 to 1.56 us |
| current: one column, averaged over a row | at most 60 uA | 45.4 uA | tt | tt only |
| psrr (stretch, gates nothing): at 100 kHz, input referred | at least 40 dB | 38.9 dB, missed | ff_cold | 38.9 to 42.2 dB |
| model: model against the extracted column, gain-8 ramp at out | at most 2 mV | 0.373 mV | ss_hot | 0.082 to 0.373 mV |
| sequencer_bench: failures of the sequencer bench | at most 0 | 0 | logic | one run |
| sequencer_reset: outputs unknown after reset | at most 0 | 0 | logic | one run |
| flow_violations: routing and DRC violations | at most 0 | 0 | flow | one run |
| flow_slack_slow: worst slack, slow corner, 5 % derate | at least 0 ns | 0.678 ns | flow | one run |
| flow_slack_fast: worst slack, fast corner, 5 % derate | at least 0 ns | 0.189 ns | flow | one run |

Against run C, the INL at ff_hot rose from 0.0039 to 0.0271 % and the gain
error from 0.311 to 0.354 %, both from the diode stack of section 3.2. The
current rose from 41.7 to 45.4 uA with the OTA's larger tail, and the psrr
stretch row moved from 38.4 to 38.9 dB at ff_cold.

### 3.2 Robustness

The column is also run against cases outside the benches of the
specification: both bias currents 20 % off, a saturated, dead or stuck-high
pixel, and a supply ramp under running rows. These rows are the project's
own (signoff/epicol.toml), and the table gives them with their figures from
run D.

| Row | Case | Limit | Run D | Corner |
|---|---|---|---|---|
| function_bias | 9-step ramp at gain 8, both bench currents at 0.8 and 1.2 uA | at least 9 | 9 | ss_hot and ff_cold, both currents |
| gain_bias | gain-8 error against C1/C2, same currents | at most 1.5 % | 0.302 % | ff_cold, 1.2 uA |
| settling_bias | settling error into 1 pF, same currents | at most 0.1 % | 0.0689 % | ss_hot, 0.8 uA |
| current_bias_high | current at tt, both bench currents at 1.2 uA | at most 60 uA | 53.7 uA | tt |
| power_up_row2 | gain 8 of the second full row after vdda ramps from 0 in 20 us, against a settled column | at most 1.5 % | 1.32 % | ff_hot (0.89 % at ss_cold) |
| power_up_row2_3v0 | the same with vdda ramping to 3.0 V | at most 1.5 % | 1.01 % | ff_hot, 3.0 V |
| overrange_next_row | the row after a hot, dead or stuck-high row at gain 8, input referred, against the row after a dark one | at most 500 uV | 90.8 uV | ff_hot (80.9 uV at ss_cold) |
| overrange_sum_min | lowest sum or cin from such a row to the end of the next | at least -0.2 V | -0.644 V, missed | ff_hot (-0.571 V at ss_cold) |

Four changes serve these rows. The OTA's tail and each of its sinks have 12
units instead of 10, so that the input pair keeps at 0.8 uA the gm it had
at 1 uA (doc/failures/ota-bias-margin.md). In the sink, a switch opens the
gate filter's input while the column is under the sink's floor, so that a
dead or saturated row leaves the mirror gate where it was
(sink-gate-defect-drift.md), a start-up tie holds the gate at its reference
while vdda rises (sink-gate-slow-start.md), and a PMOS pulls the column down
while it stands near vdda, so that it returns from a stuck-high row in time
for the next reset sample (overrange-stuck-high.md). In the switches, a
diode stack from ota_out to sum keeps the OTA in its range after a hot row,
and its middle node is reset in phi1 and held by a PMOS capacitor
(overrange-sum-clamp.md).

The overrange bench prints its figures for each state. In run D the next
row read -80.9, -67.9 and 22.4 uV (hot, dead, stuck high) at ss_cold and
-28.6, -10.6 and -90.8 uV at ff_hot. The part of the switch leaf's current
into sum that moves with ota_out, from 0.45 V to the top of the range at
1.45 V, was 0.38 pA at ff_hot. The bench holds its pixel in reset from the
defect row to the reset of the next row and deselects it while a 1 kOhm
bench switch pulls the column, so the pixel's own reset lag does not enter,
and it fails if the pixel does not reset hard.

overrange_sum_min is missed. In a hot row S_in closes onto a column at 0 V
at the start of phi2, cin falls 1.2 to 2.0 V within a few nanoseconds, and
sum follows through C1 before the OTA can answer. In the runs of
doc/failures/overrange-sum-clamp.md, sum stayed under -0.2 V for 124 ns
(ff_hot) to 228 ns (ss_cold). In run D cin stayed above -34 mV. A
dead row takes sum to -0.193 V at ss_cold and -0.297 V at ff_hot. A clamp
on sum that acted in time would draw 0.3 to 1 mA at -0.2 V. Every such
device tried leaked into C2, and by the analysis it would also conduct in
normal gain-1 rows (doc/failures/overrange-sum-clamp.md records the
attempts and the analysis). The row stays in signoff/pending with its best figure until the
phases or the architecture change.

The noise terms of the run are in section 5 of doc/datasheet.md. Against
run C, the sink's term rose by 0.8 to 0.9 uV at every corner (50.8 to 51.7
uV at ff_hot), and at ss_hot the OTA's phi2 term rose by 2.1 uV (66.0 to
68.2 uV) and its term sampled when phi1e opens by 1.3 uV (111.7 to
113.0 uV), while the 1/f term fell by 0.4 to 0.8 uV at every corner. The runs do not
separate the share of each change in these moves, except for the sink's
gate hold and start-up tie: in the runs recorded in
doc/failures/sink-gate-slow-start.md they moved the sink's term at ff_hot
from 51.96 to 51.93 uV.

### 3.3 Planted faults and drawn leaves

Four planted faults, each a patch in tests/faults/ that signoff applies to a
copy, were caught in run D. The table names each with the row that caught
it.

| Fault | Slip | Caught by |
|---|---|---|
| sink_short_mirror | the six output units of the sink mirror at L = 1.8 um in place of 18 um | current (98.6 uA at tt) |
| buffer_source_wrong_unit | the buffer's ten source units at L = 4 um in place of the 2 um of the OTA unit they mirror; the follower runs at about 4 uA and its time constant doubles | buffer_tau (17.5 ns at ff_hot) |
| sc_caps_unit_wrong_section | the exit lanes of C2b and C2c swapped in mag/sc_caps.tcl | LVS of signoff/epicol_sc_caps.toml |
| sequencer_latch_first_flop | the gain latch takes the first synchroniser flop in place of the second | sequencer_bench (38 failures) |

The buffer fault moves figures of the model. The model bench at tt, run by
`signoff sim signoff/epicol.toml model --corner tt` on a copy of the
project with the patch applied (circuits and benches as in commit 1d6e25c),
took a SHIFT of 1043.7 mV where run C took 1096.5 mV,
a TAU_NS of 85.6 ns where run C took 103.9 ns, and a GAIN_8 of 7.935 where
run C took 7.917. The model still followed the patched column within
0.12 mV, because it takes its parameters from the same netlist. This was
not repeated on the circuits of run D.

The three drawn leaves each have a configuration of kind analog, which
requires zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match and the extraction, and judges one row on the
extracted block alone. All three ended SIGNOFF PASS in run D.

| Block | Row | Limit | Worst, run D (extracted) | Corner | Area |
|---|---|---|---|---|---|
| ota | phase margin in the gain-1 hold | at least 60 deg | 62.81 deg | ff_cold | 22787 um2 |
| sc_switches | input-referred pedestal of S_rst and its dummy, sigma of 30 samples | at most 1 mV | 0.140 mV | ff_hot | 1467 um2 |
| sc_caps | C1 over a, a + b and a + b + c + d against 8, 4 and 1 | at most 1.5 % | 0.0183 % | ff_cold | 7089 um2 |

The OTA grew from 20673 um2 with its larger tail, and the switches from
1052 um2 with the diode stack, its reset switch and its capacitor. The
switches' pedestal rose from 0.0235 to 0.140 mV, and at ff_hot a few of the
30 samples sit about 0.45 mV below the rest, which was not traced.

signoff/epicol.toml also holds rows of this project. They judge the block
budgets of the plan (OTA gain and unity-gain frequency, follower time
constant, sink floor and filter), the clock driver (early lead, phase
overlap, gain decode, flip margin, and its rest when vdda comes up without
vddl), the gain pins, the supply order, and the robustness rows of section
3.2. All but overrange_sum_min were met in run D. The closest are the sink
floor (0.428 V at ss_hot against 0.5 V), the OTA's unity-gain frequency
(30.9 MHz at ss_hot against 25 MHz) and the early lead (18.9 ns at ff_cold
against 10 ns).

The noise figure is an estimate from .noise and kT/C terms. doc/noise.md
defines its terms, and section 5 of doc/datasheet.md lists them for each
corner of run D. The psrr figure is read from eleven transient rows with
10 mV at 100 kHz on vdda and a clean pixel supply, as the row-to-row spread
of the phi2 level at out over the gain of 8 (design review R16). It is
limited by the ripple that the reset sample in phi1 and the phi2 level see
at different instants. A read from the hold to phi2, as an ADC with its own
reset sample in the hold would take it, is worse (16.7 dB at ff_hot in
doc/failures/psrr-from-ac.md), because the charge that S_in leaves on C1
when it opens moves with vdda. Neither psrr figure gates anything.

![9-step ramp at gain 8, tt, extracted core](doc/datasheet/ramp_tt.png)

The plot is the ramp bench of run D at tt (OTA, switches and array
extracted, the other leaves from their schematics, as its title says): the
OTA output ota_out and the buffer output out over the ten rows of the ramp
bench. scripts/datasheet.py drew it from the run's record.

## 4 Model, sequencer and flow

model/column.sv is a real-number SystemVerilog model of the column at out.
Each row it holds the reset level when phi1e falls, applies gain, offset
and buffer shift in phi2, settles with one time constant, and adds kT/C
noise from a seeded normal draw that can be turned off. The model bench
(scripts/model_bench.py, a command bench in signoff/epicol.toml) takes
every parameter at each corner from transistor runs of that corner on the
netlists that signoff supplies: two CDS rows at each gain at out for the
gains, offset and shift, a 1 V step for the time constant, the noise
bench's total, and the early lead. It then runs the extracted column's
9-step ramp, writes each row's measured col levels, feeds them to the model
in Icarus with noise off (design review R12), and compares out at the
sample_sig instants. No parameter is typed in or kept between runs. The
transient decks of the model bench run at reltol 1e-4, because at the
default 1e-3 two decks with the same input settle about 1.3 mV apart at
out. tests/test_model.py checks that the model's noise over 2,000 seeded
rows matches the figure that it was given, and that noise off gives no
spread.

verif/sequencer_tb.sv is a self-checking bench around rtl/sequencer.sv and
the model, with its nominal parameters and noise off. It runs rows back to
back at every gain, changes the gain bits at every cycle of a row, together
and skewed by one to four and by six cycles in both orders, holds 11 for a
row and passes it for under six cycles, and releases start mid-row, and it
checks the phase order and the phi1e lead as the model sees them.
verif/reset_tb.sv holds rst_n low with the inputs unknown and counts the
outputs that are X or Z after reset. verif/run.sh runs both.

flow/ holds the stock OpenROAD flow's configuration for sky130hd, with its
slow and fast Liberty, a 20 MHz SDC with a 5 % derate, and flow/run.sh,
which runs the flow and prints its violations and the slack at each corner
from the flow's own reports. It runs synthesis as a step of its own under
a limit of 300 s and retries it once after a hang (design review R22).
doc/flow.md gives the settings and the figures of run C, which run D
repeated (0.678 ns slow, 0.189 ns fast, no violations).

## 5 Layout

The OTA, the switches and the capacitor array are drawn by one Magic Tcl
script each (mag/ota.tcl, mag/sc_switches.tcl, mag/sc_caps.tcl), which
places the kit's own devices and draws every wire at fixed coordinates.
`make layout` runs them in batch Magic into build/mag/, and no layout file
is committed. The plots below are scripts/plot_layout.py on the layouts
that run D signed off.

| Block | Floor plan |
|---|---|
| ota | input pair as a cross-quad, ABBA over BAAB in its own n-well on the tail with a dummy at each end; sinks and top sources interdigitated; boost amplifier and cascode bias beside the output branch; tap rings |
| sc_switches | S_rst and its half-size dummy side by side at sum; each transmission gate with its NMOS and PMOS side by side; ota_out kept apart from sum and the C2 section nets by supply rails; the diode stack, its reset switch and its capacitor west of the section switches, so that their middle node crosses no C2 section net |
| sc_caps | C1 (8 units) and C2 (1 + 1 + 2 + 4) on one common-centroid 6 x 6 grid with a dummy ring; top plates on sum; bottom-plate routes short and shielded, none under another net's plate; Cload apart |

![OTA layout](doc/datasheet/layout_ota.png)
![Switch layout](doc/datasheet/layout_sc_switches.png)
![Capacitor array layout](doc/datasheet/layout_sc_caps.png)

The top level (spice/column.spice) is not drawn: the wires between the
leaves are estimated loads. The sequencer is placed and routed by the
stock flow (doc/flow_sequencer.png).

## 6 Set-up

Two commands do the whole set-up. The first reads the 9-step ramp at typical
and leaves build/sim/ramp_tt.png. The second runs everything that CI runs.

```
make sim CORNER=tt
make test
```

## 7 Make targets

The targets below are listed with the runs they were last made with. Those
outside CI leave their results in build/ and are recorded here.

| Target | Does | Last run |
|---|---|---|
| `make netlist`, `make rtl`, `make layout` | leaf netlists, the sequencer for d_cosim, the three layouts | every CI run |
| `make drc`, `make lvs`, `make pex` | `signoff run --only drc` and `--only lvs`, and `signoff extract`, on each drawn leaf | part of every `signoff run` |
| `make sim CORNER=tt` | the ramp bench at one corner and its plot | commit 1bde174 |
| `make corners` | ramp, stability, start-up and noise at all five corners, table in build/corners/table.md | fresh clone of commit df792db: every row met, with the figures of run C |
| `make mc SEED=1` | 30 mismatch samples of the offset bench from seed 1 at every corner | fresh clone of commit df792db: sigma 0.460 to 0.469 mV (ss_hot), limit 1 mV |
| `make crossings` | the shortest bench of each block at the range crossings | fresh clone of commit df792db: every row met; doc/crossings.md |
| `make model CORNER=tt` | the model bench at one corner, and the model against the transistors in build/model/model_tt.png | clone of run C: 0.082 mV at tt, 68 s |
| `make model_linearity CORNER=tt` | a 1,000-level sweep at gain 8 on the model, with the parameters of the last `make model` at that corner | clone of run C: INL 5.0e-8 % over 126.3 mV at the input, 11 s; the model is linear by its equations, so this checks the sweep, not the column |
| `make model_noise CORNER=tt` | 10,000 rows of the model with noise on, histogram in build/model/noise_tt.png | clone of run C: 160.58 uV rms against the 161 uV it was given (ratio 0.997), 105 s |
| `make seq` | the sequencer bench and reset test, then the stock flow | clone of run C: failures 0, unknown outputs 0, violations 0, slack 0.678 ns slow and 0.189 ns fast, 174 s |
| `make datasheet` | doc/datasheet.md and its plots in doc/datasheet/ from the last signoff run, which it runs first if there is none | run D (the committed datasheet) |
| `make test` | the unit tests and `signoff run` on every configuration | run D |

## 8 Tools

The project needs these tools on the PATH, with the SKY130 PDK in $PDK_ROOT:

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim | every bench |
| xschem | leaf netlists (`make netlist`) |
| Icarus Verilog 13 | the sequencer inside the benches (`make rtl`), the model and the sequencer bench |
| Yosys and OpenROAD-flow-scripts in $FLOW_HOME | the stock flow of the sequencer (`make seq`) |
| Magic, Netgen, KLayout | layout (`make layout`), and DRC, LVS and extraction through signoff |
| Python 3 with NumPy, matplotlib and pytest | measurement scripts, plots and their tests |
| $PYTHON_EXE with the klayout module | layout views (scripts/plot_layout.py) |
| signoff | sign-off of every configuration in signoff/ |

`signoff run signoff/epicol.toml` judges the column against the locked
limits. Only SIGNOFF PASS on the last line of its output is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
