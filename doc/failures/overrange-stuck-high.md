# Column: slow return after a stuck-high row

All figures in this note come from bench/overrange.spice and from single-run decks made from it, with the OTA, the switches and the array extracted and the sink, buffer and clock driver as schematics, at ss_cold and ff_hot.

## 1 Observation

With the column pulled to vdda - 0.3 V through 1 kOhm for the whole of row 1 (mode 3), the next row reads +1.32 mV (ss_cold) and +1.26 mV (ff_hot) at the input against the same row after a dark row, with the sink's mirror gate held by a bench capacitor (hold = 1). The error is the same with the first clamp of the switches, with the diode stack that replaced it, and with no clamp at all (1.22 to 1.32 mV).

## 2 Cause

The pull ends 50 ns before row 2 starts, and from then on only the sink pulls the column down. In phi1 S_in is closed, so the sink's 6 uA discharges the line (2 pF) and C1 (1 pF) from 3.3 V towards the reset level of 2.03 V at ff_hot, which takes about 0.65 us. The pixel reset of row 2 ends 0.5 us into the row, while the column still stands 202 mV (ff_hot) and 315 mV (ss_cold) above the reference run. The column then falls with the follower cut off, and its last approach to the reset level (time constant about 70 ns, 3 pF over the follower's gm) is still 1.2 mV short of the reference when S_rst opens at 1.0 us. CDS takes that shortfall as signal.

The decks below separate the causes at both corners. They were made with the first clamp in the switches. The floating diffusion of the bench pixel is held in reset from the start of row 1 and moves by only 0.2 mV between the two samples of row 2, so the bench pixel's own lag does not enter.

| Run, mode 3 against mode 0, hold = 1 | ss_cold (uV) | ff_hot (uV) |
|---|---|---|
| as the bench | 1323 | 1216 |
| sink cascode gate vc also held by 1 uF | 1334 | 1207 |
| pull ends 0.5 us earlier (3.45 us into row 1) | -1.5 | 10 |

The kick that the column gives the cascode gate vc (22 mV) is therefore not the cause. The single-run decks save every node, which moves the time steps, so their first line differs by up to 40 uV from the bench's figure for the same design.

## 3 Attempts

Each attempt was added as devices to scratch copies of the overrange decks, beside the column instance or, for A4, inside the sink's subcircuit, and run in modes 0 to 3. The OTA, the switches and the array were extracted, and the sink, buffer and clock driver were schematics. No attempt changes the switch leaf that the bench measures on its own, so leak_top_na stayed at 0.0003 nA (ff_hot) and under 0.01 nA (ss_cold) in every run.

### 3.1 Highest normal column level

A pull-down that acts on the column's level must stay off at the highest level a normal row reaches, which is the reset level with vpix = vdda as in bench/fixture.spice. The operating point of the bench pixel held in reset with vpix = vdda and 6 uA on the column gives the levels below. They bound the soft reset of a row from above, except after a large signal, where the pixel_row bench reaches 2.615 V at ff_hot (vdda - 0.985 V, see pixel-reset-bootstrap.md).

| Corner | vdda (V) | col (V) | vdda - col (V) |
|---|---|---|---|
| ff_hot  | 3.6 | 2.570 | 1.030 |
| ss_hot  | 3.0 | 1.974 | 1.026 |
| tt      | 3.3 | 2.202 | 1.098 |
| ss_cold | 3.0 | 1.849 | 1.151 |
| ff_cold | 3.6 | 2.444 | 1.156 |

The stuck row holds the column at vdda - 0.3 V, and the overrange bench resets it at 2.03 V (ff_hot) and 1.40 V (ss_cold). A detector on the level can therefore bring the column down quickly only to a little above the highest normal level, and the sink alone must then cover about 0.7 V at both corners.

### 3.2 Circuits

Attempt A is a PMOS pull-down from col to vssa, with its well on vdda and its gate on a node det that stands two diode drops under vdda. It conducts only while col is within about one threshold of vdda, and the body effect deepens its cut-off further down. det is the bottom of two diode-connected PMOS in series, fed with 0.1 uA by an NMOS of W 0.42 L 18 on the sink's reference gate isink. The lower diode has its well on its own source, so that the two drops match. The variants differ in the sizes given in section 3.3. Raising the bias to 0.3 uA (W 1.26 on the bias NMOS of A2) brought ss_hot from 592 to 348 uV but drew 1.5 nA at vdda - 1.0 V there, and a pull-down of L 0.5 drew 4.3 nA at the ss_hot level of section 3.1, so both were dropped.

Attempt B is a pull-down fired by the rising edge of phi1e. A MIM of 10 x 10 um (0.2 pF) couples phi1e onto the gate of an NMOS to vssa, which pulls col down through an NMOS of W 2 L 0.5 with its gate on vdda, so that the swing of the gate does not reach col. The gate returns to vssa through NMOS of W 0.42 L 20 with their gates on vdda. B1 has a pull-down of W 2 L 1 and one return device, B2 and B3 a pull-down of W 0.42 L 4 and three in series. B3 adds an NMOS of W 2 L 0.5 from the gate to vssa, driven by phi1e_b, that holds the gate at vssa outside phi1e.

Attempt C boosts the sink's own output. Four more output units (W 4 L 18 on gmir, under cascodes of W 10 L 2 on vc) reach col through a PMOS switch of W 40 L 1 whose gate is det of attempt A, so the boost current is set by the mirror (24 uA) rather than by a gate overdrive.

Attempt D was A biased from phi1e instead of isink, so that it could sit in the switch leaf, which has no bias pin. The only current a phase can set there comes from NMOS of L 20 with phi1e on their gates, and one to three in series gave 3.5 to 1.3 uA at tt instead of 0.1 uA. The detector then sat 0.3 to 0.5 V lower and drew 2 nA to 8 uA at vdda - 1.1 V across the corners at DC, so D was not run in the bench.

### 3.3 Results at the row corners

The table below gives the next-row error in uV input referred at gain 8 as the bench prints it (held_uv with hold = 1, next_uv with hold = 0) and the column's height above the reference as the pixel reset of row 2 ends. Each cell reads ss_cold / ff_hot, and an empty cell was not run. The pull-downs of A1 to A3 were run without junction areas and A4 with those of its layout (nf 2, col on the inner diffusion).

| Run | Devices | Mode 3, hold 1 | Mode 3, hold 0 | Mode 1, hold 1 | Mode 2, hold 1 | col_release_mv, mode 3 |
|---|---|---|---|---|---|---|
| bench | none                                       | 1318 / 1257 | 1530 / 1432 | -214 / -268 | 32 / 38  | 315 / 202 |
| A1    | pull-down W 20 L 1, diodes W 4 L 1         | 49 / 329    | 63 / 376    | -215 / -268 | 31 / 39  | 36 / 77   |
| A2    | pull-down W 40 L 1, diodes W 4 L 1         | 31 / 241    | 40 / 271    | -215 / -268 | 31 / 40  | 22 / 57   |
| A3    | pull-down W 80 L 1, diodes W 4 L 1         | 23 / 231    |             | -215 / -269 | 31 / 42  |           |
| A4    | pull-down W 80 L 1 nf 2, diodes W 2 L 1    | 21 / 202    | 25 / 221    | -215 / -270 | 31 / 41  | 13 / 34   |
| B1    | one-shot, W 2 L 1, one return device       | 2 / -54     |             | -251 / -309 | 0 / -55  |           |
| B2    | one-shot, W 0.42 L 4, three return devices | 12 / 29     |             | -218 / -250 | 33 / 13  |           |
| B3    | B2 with the phi1e_b hold on the gate       | 12 / 17     | 15 / 1      | -218 / -306 | 20 / -22 | 9 / 11    |
| C     | four boost units behind a W 40 switch      | 252 / 659   | 1618 / 4659 | -208 / -293 | 39 / 19  | 119 / 136 |

With hold = 0, modes 1 and 2 read as in the bench for A and B (-2.2 and -2.5 mV at ss_cold, -7.5 and -9.0 mV at ff_hot), because they come from the sink's mirror gate.

The next table gives mode 3 and mode 1 with hold = 1 at the other corners and at the two supply crossings, each cell reading mode 3 / mode 1.

| Run | tt | ss_hot | ff_cold | ff_hot, vdda 3.0 V | ss_cold, vdda 3.6 V |
|---|---|---|---|---|---|
| bench | 1283 / -177 | 3470 / -299 | 366 / -53 | 595 / -299 | 2967 / -91  |
| A2    | 49 / -178   | 592 / -300  | 25 / -54  | 115 / -322 | 64 / -91    |
| A4    | 21 / -179   | 380 / -304  | 23 / -54  | 71 / -358  | 43 / -97    |
| B3    | -1 / -185   | 117 / -274  | 6 / -50   | 22 / -278  | 26 / -103   |

Changes of a few tens of microvolts in modes 1 and 2 are within what the time steps alone can move (section 2), but part of them is real. A PMOS of W 80 L 1 with its gate on vdda, which only adds its capacitance to col, moved mode 3 at ff_hot from 1257 to 1428 uV, and mode 1 at ff_hot with vdda 3.0 V from -299 to -355 uV. The return is steep in the column's capacitance, so every device on col costs some of what its current gains.

### 3.4 Why each attempt works or fails

A works because the stuck level is vdda - 0.3 V and no normal level comes within 0.98 V of vdda, so a detector referred to vdda can carry tens of microamperes at the top and leak picoamperes at the normal levels. Its limit is the 0.7 V or so that the sink must still cover alone, which is why widening the pull-down beyond W 40 gains little and why ss_hot, with its slow follower, stays at 380 uV. The current drawn from col at DC is given below for A4. The highest normal level of section 3.1 (or 0.985 V under vdda at ff_hot) is marked in bold. After a large signal the ss corners reset 20 to 30 mV higher (pixel-reset-bootstrap.md), which at ss_hot gives about 0.4 nA.

| vdda - col (V) | ff_hot | ss_hot | tt | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1.15  | 0.0001 nA    | 0.003 nA     | 0.002 nA     | **0.006 nA** | **0.0001 nA** |
| 1.10  | 0.005 nA     | 0.018 nA     | **0.014 nA** | 0.055 nA     | 0.008 nA      |
| 1.026 | 0.047 nA     | **0.16 nA**  | 0.18 nA      | 1.0 nA       | 0.17 nA       |
| 0.985 | **0.15 nA**  | 0.51 nA      | 0.71 nA      | 5.0 nA       | 0.85 nA       |
| 0.8   | 25 nA        | 79 nA        | 257 nA       | 3.2 uA       | 761 nA        |
| 0.3   | 229 uA       | 281 uA       | 484 uA       | 819 uA       | 733 uA        |

With mismatch (30 seeds of the DC point), the highest of these currents was 0.25 nA at ff_hot (0.985 V under vdda) and 0.60 nA at ss_hot (0.996 V under vdda, the level after a large signal).

In the stuck row the pull-down holds the column 23 mV (ff_hot) and 68 mV (ss_cold) under the bench's defect, so it carries 23 and 68 uA through the 1 kOhm. The bias adds 0.12 uA to the supply.

B works at every corner because it does not depend on level. It fires in every row, though, and pulls the column 0.2 V (ff_hot) and 0.15 V (ss_cold) under its reset level in a dark row with B2, and down to 0.72 V with B1, while the pixel is still in reset. Its gate is still falling through the last 0.5 us before phi1e falls, so the current at the reset sample (20 to 60 pA in B2 and B3) and the width of the pulse depend on the triode resistance of the L 20 devices. Without the phi1e_b hold the gate is driven to -0.62 V (ff_hot) as phi1e falls, which forward biases the return device's drain at the reset sample. With it the gate dips to -0.31 V for under 5 ns. Mode 1 at ff_hot reads -250 uV with B2 and -306 uV with B3, against -268 uV without either, so small changes to the pulse move it by tens of microvolts in both directions. B also needs a 0.2 pF MIM and 60 um of L 20 gate in a switch leaf of 46.7 x 24.8 um whose device rows lie 7 to 8 um apart.

C fails. The mirror's 24 uA is a quarter of what A2 draws at the top, and the W 40 switch still puts its capacitance on col. With hold = 0, mode 3 rose to 4.7 mV at ff_hot, most likely because the boost units' drains sit at vssa while the switch is off and kick the sink's mirror gate when it closes.

D fails at DC, as given in section 3.2.

### 3.5 A4 and B3 in the other benches

A4 and B3 were also run in scratch copies of the decks of the benches below, A4 inside the sink's subcircuit and B3 inside the extracted switch leaf, against the same decks without them.

| Bench, corner | Figure | Without | With A4 | With B3 |
|---|---|---|---|---|
| gain, ff_hot            | gain error (%)               | 0.3440 | 0.3440 | 0.3442 |
| ramp, ff_hot            | INL (% of 1.0 V)             | 0.0190 | 0.0194 | 0.0197 |
| ramp, ff_hot            | column reset (V)             | 2.5642 | 2.5643 | 2.5749 |
| settling, ss_hot        | settling error (%)           | 0.0174 | 0.0174 | 0.0190 |
| offset, tt              | sigma of 30 samples (mV)     | 0.368  | 0.516  | 0.404  |
| current, tt, 1.2 uA     | supply (uA)                  | 53.57  | 53.69  | 54.23  |
| sink_dc, ff_hot         | floor (V)                    | 0.4114 | 0.4114 |        |
| sink_dc, ff_hot         | gate filter (kHz)            | 27.70  | 27.70  |        |
| noise, tt               | input referred (uV rms)      | 162.1  | 162.1  | 162.1  |
| supply_order, ss_cold   | first row error (mV)         | 0.274  | 0.266  | 0.206  |
| overrange, ss_hot       | mode 3, hold 1 (uV)          | 3470   | 380    | 116    |

The offset sigma moves because more devices reorder the mismatch draws. The same decks with MDP's gate on vdda give 0.516 mV as well, and against them A4 moves each sample by 7 to 20 uV (mean 8 uV). Against the B3 decks with the cascode's gate on vssa, B3 moves each sample by -5 to +35 uV (mean 4 uV). B3 raises the ramp's reset level by 11 mV because the pixel resets while the pulse still pulls on the column, and its current is the charge of the 0.2 pF coupling capacitor in every row.

## 4 Fix

Attempt A4 acts only in the defect, so it was added to the sink (xschem/sink.sch), whose leaf holds col, isink and vdda. The devices are listed below with the reason for each size.

| Device | Type | W / L (um) | Drain | Gate | Source | Body | Reason |
|---|---|---|---|---|---|---|---|
| MDB | nfet_g5v0d10v5 | 0.42 / 18 | hdet | isink | vssa | vssa | 0.1 uA from the reference, a tenth of MR |
| MD1 | pfet_g5v0d10v5 | 2 / 1 | hmid | hmid | vdda | vdda | first drop under vdda, in weak inversion |
| MD2 | pfet_g5v0d10v5 | 2 / 1 | hdet | hdet | hmid | hmid | second drop, well on its source so it matches MD1 |
| MDP | pfet_g5v0d10v5 | 80 / 1, nf 2 | vssa | hdet | col | vdda | the pull-down, col on the inner diffusion; L 1 because L 0.5 leaks at the normal levels |

## 5 Results

With A4 in the sink and the sink's mirror gate hold of sink-gate-defect-drift.md, `signoff sim signoff/epicol.toml overrange --corner CORNER` with the sink of commit f2dda9a gave the figures below (OTA, switches and array extracted, sink, buffer and clock driver from their schematics), in uV input referred at gain 8 with the gate free (hold = 0).

| Corner | Mode 1 | Mode 2 | Mode 3 | Mode 3, gate held | col_release_mv, mode 3 |
|---|---|---|---|---|---|
| ss_cold | -303 | -47 | 29 | 21 | 13.3 |
| ff_hot | -334 | -27 | 223 | 204 | 34.0 |
| ss_hot (no row) | -407 | -129 | 425 | 388 | 50.6 |

The same tree read 45.43 uA at tt (`current --corner tt`, 45.33 uA before A4) and 53.69 uA at tt with 1.2 uA, and power_up_row2 read 0.802 % (ss_cold) and 1.219 % (ff_hot).
