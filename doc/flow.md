# epicol sequencer on the stock OpenROAD flow

The row sequencer (rtl/sequencer.sv) is placed and routed on sky130_fd_sc_hd
by OpenROAD-flow-scripts with its stock sky130hd platform. flow/config.mk
holds the design's settings, flow/sequencer.sdc its constraints, and
flow/run.sh runs the flow from the RTL into a fresh work folder and prints
the three figures that signoff judges.

## 1 Flow settings

Synthesis reads the SystemVerilog through Yosys's slang front end. Timing
repair and every timing report run at two corners at once, with the
settings below.

| Setting | Value |
|---|---|
| Clock | clk, 50 ns (20 MHz), uncertainty 0.20 ns setup, 0.05 ns hold |
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Derate | 0.95 early, 1.05 late, on cell and net delays |
| Core utilisation | 30 % set, 38.0 % after repair (1401 um2 of cells) |
| Die | 69.8 x 69.8 um, core 61.6 x 59.8 um (22 rows) |
| Placement density | 0.55 |
| Repair margins | 0.1 ns for setup and hold |
| Cores | NUM_CORES = 2 |

The kit has no view at the logic supply's limits of 1.62 and 1.98 V, so the
slow view is taken at 1.60 V and 100 C and the fast view at 1.95 V and
-40 C, the fastest that the kit provides.

Timing repair after the clock tree runs in flow/post_cts.tcl instead of the
flow's own step (SKIP_CTS_REPAIR_TIMING = 1). The SDC is read again there
with the tree built, so that every port delay refers to the mean clock
arrival at the registers (at_mean_arrival of /opt/signoff/sdc.tcl). The
final report gives the worst slack over both corners only, so
flow/corner_slack.tcl adds the worst setup and hold slack of each corner to
the finish metrics. flow/conb_padding.tcl pads sky130_fd_sc_hd__conb_1 by one
site at every legalisation to keep npc.2 clean. The present netlist holds no
conb_1.

## 2 Constraints

Port delays are shares of the period, counted from the mean clock arrival
at the registers. Every input is driven by sky130_fd_sc_hd__buf_2 and every
output is loaded with 10 fF. The table gives the constraint of each port.

| Port | Set | Share of the period |
|---|---|---|
| start | input delay, from the chip's control on clk | 30 % max, 0 min |
| sel, rst_px, tx, phi1, phi2, gain[1:0] | output delay, to the clock driver and the pixel row lines | 40 % max, 0 min |
| gain_invalid, sample_rst, sample_sig, busy | output delay, to the chip's control | 30 % max, 0 min |
| gain_in[1:0] | max delay 10 ns, no hold check | asynchronous |
| rst_n | max delay 25 ns, no hold check | asynchronous |

gain_in enters the two-flop synchroniser with no clock of its own. Its bound
keeps the skew that the block adds between the two bits far inside the four
cycles that the stability count tolerates. rst_n must be released while
start is low, when every register but the synchroniser and its stability
count loads the value that it already holds, so its release is not timed
against the clock. Its bound keeps the reset tree within half a period.

## 3 Results

The figures below come from the flow bench of one run: `.ci/run` on a clean
clone of commit 1d6e25c, which ran `signoff run signoff/epicol.toml` with
every other bench. All three rows were met. The table gives each figure and
the parts it is made of.

| Figure | Limit | Value | Made of |
|---|---|---|---|
| violations | at most 0 | 0 | detailed router DRC 0, antenna pins 0, KLayout DRC markers 0 |
| slack_slow_ns | at least 0 | 0.678 ns | setup 9.390 ns, hold 0.678 ns |
| slack_fast_ns | at least 0 | 0.189 ns | setup 9.809 ns, hold 0.189 ns |

The worst setup slack at each corner is the 10 ns bound on gain_in. The
block holds 161 cells: 24 registers, 3 clock buffers and a clock inverter,
16 buffers at the ports and from repair, 48 tap cells and 69 logic gates and
inverters. Yosys merges the registers of sel and busy, which take the same
value in every cycle, so both outputs come from one register through their
own buffers.

## 4 Layout

The plot shows the final GDS of the run above, drawn by scripts/plot_layout.py
with the kit's KLayout layer colours:

```
$PYTHON_EXE scripts/plot_layout.py \
    build/signoff/epicol/spec/flow/tt/orfs/results/sky130hd/sequencer/base/6_final.gds \
    doc/flow_sequencer.png --width 600
```

![Routed sequencer](flow_sequencer.png)

## 5 Running the flow

The make target `seq` runs the flow after the sequencer bench. While
working, the flow runs alone with

```
SIGNOFF_DIR=$PWD/build/flow sh flow/run.sh
```

Synthesis runs first as a step of its own (the flow's clean_synth and synth
targets) through flow/bounded.sh, under a limit of 300 s where it normally
takes about 10 s. A step that reaches the limit is ended with its whole
process group, yosys-abc included, and run once more; the script then
prints `bounded.sh: synthesis hung after 300 s, retrying once` on its error
output, which signoff keeps in the bench's log. A second hang fails the
bench. A synthesis that fails by itself is not retried. The rest of the
flow then runs as before (doc/failures/flow-synthesis-hang.md).

Everything is written under $SIGNOFF_DIR: the flow's WORK_HOME (orfs/), its
log (flow.log), and the state, runtime and temporary folders of Yosys and
the flow's GUI. The script fails when the flow fails, and
scripts/flow_report.py fails when a report is missing, unreadable or has no
timed path.

## 6 What this run does not cover

The slack is the stock flow's own STA. Parasitics come from OpenRCX with the
platform's one set of rules, the same at both corners, where signoff's own
timing uses maximum RC at the slow corner and minimum RC at the fast one.
No typical corner is reported. The port shares are budgets assumed for the
column driver and the chip's control, not taken from their timing, and
start is assumed synchronous to clk. Neither LVS nor Magic's DRC of the GDS
is run.
