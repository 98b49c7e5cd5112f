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
| clock_driver | level shifters from vddl to vdda, early phase phi1e, phi1e never with phi2, gain decode |
| buffer | PMOS source follower in its own n-well with its bulk on its source, PMOS current source |

## 2 Results

Every figure below comes from one run, called run A here:
`signoff run signoff/epicol.toml` on commit c277e0b, with the six leaves
simulated from their xschem schematics (no layout is drawn yet) at the five
corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C),
ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C). The
worst column is the worst value over the corners that the row names, and the
corner where it falls. It ended SIGNOFF OPEN: every row built is met, and the
rows of the model, the sequencer bench and the flow are not built yet
(signoff/pending).

| Row | Limit | Worst, run A (schematic) | Corner | Range over corners |
|---|---|---|---|---|
| function_tt: ramp steps read at gains 1, 4 and 8 | at least 27 | 27 | tt | tt only |
| function: 9-step ramp at gain 8 | at least 9 | 9 | all | 9 at every corner |
| inl: ramp at gain 8 | at most 0.1 % | 0.0033 % | ff_hot | 0.00083 to 0.0033 % |
| gain: error of gain 8 against C1/C2 | at most 1.5 % | 0.048 % | ss_hot | 0.013 to 0.048 % |
| settling: error 1 us after a 1 V step, into 1 pF | at most 0.1 % | 0.067 % | ff_cold | 0.026 to 0.067 % |
| offset: input referred, sigma of 30 samples | at most 1.0 mV | 0.342 mV | ss_hot | 0.324 to 0.342 mV |
| noise: input referred at gain 8 (estimate) | at most 220 uV rms | 189 uV rms | ff_hot | 142.7 to 189 uV rms |
| noise_stretch (stretch, gates nothing) | at most 150 uV rms | 189 uV rms, missed | ff_hot | 4 of 5 corners over |
| stability: worst phase margin | at least 60 deg | 65.4 deg | ff_cold | 65.4 to 67.0 deg |
| startup: bias and OTA after vdda ramps up | at most 10 us | 0.47 us | ss_hot | 0.21 to 0.47 us |
| current: one column, averaged over a row | at most 60 uA | 38.0 uA | tt | tt only |
| psrr (stretch): at 100 kHz, input referred | at least 40 dB | 40.9 dB | ff_cold | 40.9 to 41.5 dB |
| early_lead: S_rst opens before S_in | at least 10 ns | 19.6 ns | ff_cold | 19.6 to 53.0 ns |
| flip_margin_crossing: ss, -20 C, vdda 3.6 V, vddl 1.62 V | at least 1.5 | 1.66 | ss_cold | crossing only |
| model, sequencer_bench, sequencer_reset, flow_* | see the specification | not built yet | | listed in signoff/pending |

early_lead and flip_margin_crossing are rows of this project, in
signoff/epicol.toml; the other rows are the specification's. The project
also judges the block budgets as rows of its own (OTA gain and unity-gain
frequency, follower time constant, sink floor and filter, clock phase
overlap, gain decode and flip margin at the five corners), all met in run A. The noise figure is
an estimate from .noise and kT/C terms; doc/noise.md defines its terms and
lists them for each corner.

![9-step ramp at gain 8, tt, schematic](doc/ramp_tt.png)

The plot is `make sim CORNER=tt` on commit c277e0b (schematic): the column
line col, the OTA output ota_out and the buffer output out over the ten rows
of the ramp bench. scripts/plot_ramp.py wrote it; it is a copy of
build/sim/ramp_tt.png.

## 3 Set-up

Two commands do the whole set-up. The first reads the 9-step ramp at typical
and leaves build/sim/ramp_tt.png. The second runs everything that CI runs.

```
make sim CORNER=tt
make test
```

## 4 Tools

The project needs these tools on the PATH, with the SKY130 PDK in $PDK_ROOT:

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim | every bench |
| xschem | leaf netlists (`make netlist`) |
| Icarus Verilog 13 | the sequencer inside the benches (`make rtl`) |
| Python 3 with NumPy, matplotlib and pytest | measurement scripts, plots and their tests |
| signoff | sign-off of every configuration in signoff/ |

`signoff run signoff/epicol.toml` judges the column against the locked
limits. Only SIGNOFF PASS on the last line of its output is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
