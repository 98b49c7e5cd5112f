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
| sink | cascoded 1:6 NMOS mirror from isink, wide-swing cascode bias, mirror gate low-pass |
| ota | PMOS-input folded cascode, self-biased cascode bias with start-up device |
| sc_caps | C1 = 8 Cu, C2 bank 1 + 1 + 2 + 4 Cu (Cu 125 fF), dummy ring, Cload |
| sc_switches | S_in transmission gate, S_rst with its dummy, select and short switch for each C2 section |
| clock_driver | level shifters from vddl to vdda, early phase phi1e, phi1e never with phi2, gain decode, a rest with phases off and C2 sections parked while vddl is absent |
| buffer | PMOS source follower in its own n-well with its bulk on its source, PMOS current source |

## 2 Gain pins

gain_in[1:0] is asynchronous to the sequencer clock and passes through two
flops. A code is latched at the start of a row only after the synchronised
code has been unchanged for six cycles, else the old code is kept, so the
two bits of a change may be skewed by at most 4 cycles (200 ns) at 20 MHz.
A skewed change then reads the old or the new gain, never a third, and an 11
on the pins for fewer than six cycles never raises gain_invalid. The
gain_skew bench makes such a change in the column (design review R11).

## 3 Results

Every figure below comes from one run, called run B here: `make test` on
commit 1bde174, which runs `signoff run` on each configuration in signoff/
at the five corners of the specification: tt (3.3 V, 27 C), ss_cold
(3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot
(3.6 V, 85 C). The OTA, the switches and the capacitor array are simulated
from the netlists that Magic extracts from their layout (parasitics "c");
the sink, the buffer and the clock driver from their xschem schematics.
signoff marks such a row "on the schematic" because some of its leaves
are. The worst column gives the worst value over the corners that the row
names, and the corner where it falls.

signoff/epicol.toml ended SIGNOFF OPEN: every row that is built is met, and
only the rows of the model, the sequencer bench and the flow, which are not
built yet, stand in signoff/pending. The table lists the rows of the
specification.

| Row | Limit | Worst, run B | Corner | Range over corners |
|---|---|---|---|---|
| function_tt: ramp steps read at gains 1, 4 and 8 | at least 27 | 27 | tt | tt only |
| function: 9-step ramp at gain 8 | at least 9 | 9 | all | 9 at every corner |
| inl: ramp at gain 8 | at most 0.1 % | 0.0039 % | ff_hot | 0.0011 to 0.0039 % |
| gain: error of gain 8 against C1/C2 | at most 1.5 % | 0.311 % | ff_hot | 0.250 to 0.311 % |
| settling: largest error from 1 to 2 us after a 1 V step, into 1 pF | at most 0.1 % | 0.067 % | ff_cold | 0.029 to 0.067 % |
| offset: input referred, sigma of 30 samples | at most 1.0 mV | 0.430 mV | ff_hot | 0.412 to 0.430 mV |
| noise: input referred at gain 8 (estimate) | at most 220 uV rms | 183.9 uV rms | ff_hot | 141.1 to 183.9 uV rms |
| noise_stretch (stretch, gates nothing) | at most 150 uV rms | 183.9 uV rms, missed | ff_hot | 4 of 5 corners over |
| stability: worst phase margin | at least 60 deg | 70.1 deg | tt | 70.1 to 71.0 deg |
| startup: bias and OTA after vdda ramps up | at most 10 us | 1.49 us | ss_hot | 0.97 to 1.49 us |
| current: one column, averaged over a row | at most 60 uA | 41.7 uA | tt | tt only |
| psrr (stretch, gates nothing): at 100 kHz, input referred | at least 40 dB | 38.4 dB, missed | ff_cold | 38.4 to 40.5 dB |
| model, sequencer_bench, sequencer_reset, flow_* | see the specification | not built yet | | listed in signoff/pending |

The three drawn leaves each have a configuration of kind analog, which
requires zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match and the extraction, and judges one row on the
extracted block alone. All three ended SIGNOFF PASS in run B.

| Block | Row | Limit | Worst, run B (extracted) | Corner | Area |
|---|---|---|---|---|---|
| ota | phase margin in the gain-1 hold | at least 60 deg | 63.64 deg | ff_cold | 20673 um2 |
| sc_switches | input-referred pedestal of S_rst and its dummy, sigma of 30 samples | at most 1 mV | 0.0235 mV | ff_hot | 1052 um2 |
| sc_caps | C1 over a, a + b and a + b + c + d against 8, 4 and 1 | at most 1.5 % | 0.0183 % | ff_cold | 7089 um2 |

signoff/epicol.toml also holds rows of this project. They judge the block
budgets of the plan (OTA gain and unity-gain frequency, follower time
constant, sink floor and filter), the clock driver (early lead, phase
overlap, gain decode, flip margin, and its rest when vdda comes up without
vddl), the gain pins and the supply order. All were met in run B; the
closest are the OTA's unity-gain frequency (27.3 MHz at ss_hot against
25 MHz) and the early lead (19.3 ns at ff_cold against 10 ns).

The noise figure is an estimate from .noise and kT/C terms; doc/noise.md
defines its terms and lists them for each corner. The psrr figure is read
from eleven transient rows with 10 mV at 100 kHz on vdda and a clean pixel
supply, as the row-to-row spread of the phi2 level at out over the gain of
8 (design review R16). It is limited by the ripple that the reset sample in
phi1 and the phi2 level see at different instants. A read from the hold to
phi2, as an ADC with its own reset sample in the hold would take it, is
worse (16.7 dB at ff_hot), because the charge that S_in leaves on C1 when it
opens moves with vdda (doc/failures/psrr-from-ac.md). Neither psrr figure
gates anything.

![9-step ramp at gain 8, tt, extracted core](doc/ramp_tt.png)

The plot is `make sim CORNER=tt` on commit 1bde174 (OTA, switches and array
extracted): the column line col, the OTA output ota_out and the buffer
output out over the ten rows of the ramp bench. scripts/plot_ramp.py wrote
it; it is a copy of build/sim/ramp_tt.png.

## 4 Layout

The OTA, the switches and the capacitor array are drawn by one Magic Tcl
script each (mag/ota.tcl, mag/sc_switches.tcl, mag/sc_caps.tcl), which
places the kit's own devices and draws every wire at fixed coordinates.
`make layout` runs them in batch Magic into build/mag/, and no layout file
is committed. The plots below are scripts/plot_layout.py on build/mag/*.gds
of commit 1bde174.

| Block | Floor plan |
|---|---|
| ota | input pair as a cross-quad, ABBA over BAAB in its own n-well on the tail with a dummy at each end; sinks and top sources interdigitated; boost amplifier and cascode bias beside the output branch; tap rings |
| sc_switches | S_rst and its half-size dummy side by side at sum; each transmission gate with its NMOS and PMOS side by side; ota_out kept apart from sum and the C2 section nets by supply rails |
| sc_caps | C1 (8 units) and C2 (1 + 1 + 2 + 4) on one common-centroid 6 x 6 grid with a dummy ring; top plates on sum; bottom-plate routes short and shielded, none under another net's plate; Cload apart |

![OTA layout](doc/layout_ota.png)
![Switch layout](doc/layout_sc_switches.png)
![Capacitor array layout](doc/layout_sc_caps.png)

The top level (spice/column.spice) is not drawn: the wires between the
leaves are estimated loads.

## 5 Set-up

Two commands do the whole set-up. The first reads the 9-step ramp at typical
and leaves build/sim/ramp_tt.png. The second runs everything that CI runs.

```
make sim CORNER=tt
make test
```

## 6 Make targets

The targets below are listed with the runs they were last made with. Those
outside CI leave their results in build/ and are recorded here.

| Target | Does | Last run |
|---|---|---|
| `make netlist`, `make rtl`, `make layout` | leaf netlists, the sequencer for d_cosim, the three layouts | every CI run |
| `make drc`, `make lvs`, `make pex` | `signoff run --only drc` and `--only lvs`, and `signoff extract`, on each drawn leaf | part of every `signoff run` |
| `make sim CORNER=tt` | the ramp bench at one corner and its plot | commit 1bde174 (plot above) |
| `make corners` | ramp, stability, start-up and noise at all five corners, table in build/corners/table.md | fresh clone of commit df792db: every row met, with the figures of run B |
| `make mc SEED=1` | 30 mismatch samples of the offset bench from seed 1 at every corner | fresh clone of commit df792db: sigma 0.460 to 0.469 mV (ss_hot), limit 1 mV |
| `make crossings` | the shortest bench of each block at the range crossings | fresh clone of commit df792db: every row met; doc/crossings.md |
| `make test` | the unit tests and `signoff run` on every configuration | run B |

## 7 Tools

The project needs these tools on the PATH, with the SKY130 PDK in $PDK_ROOT:

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim | every bench |
| xschem | leaf netlists (`make netlist`) |
| Icarus Verilog 13 | the sequencer inside the benches (`make rtl`) |
| Magic, Netgen, KLayout | layout (`make layout`), and DRC, LVS and extraction through signoff |
| Python 3 with NumPy, matplotlib and pytest | measurement scripts, plots and their tests |
| signoff | sign-off of every configuration in signoff/ |

`signoff run signoff/epicol.toml` judges the column against the locked
limits. Only SIGNOFF PASS on the last line of its output is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
