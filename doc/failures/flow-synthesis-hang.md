# Flow: synthesis hung in the ABC pass

## 1 Observation

Design review R22 records the case. In one CI run on a clean clone, the
flow bench stopped in synthesis: Yosys had started yosys-abc for its ABC
pass, ABC had written its result, and then yosys-abc waited on its input
while Yosys waited on its output, both at 0 % CPU for 9 minutes. The
bench's own limit of 30 minutes would have failed CI. A rerun of the same
commit passed, and 56 synthesis runs outside CI did not repeat the hang.
It was not reproduced in this work either.

## 2 Cause

Yosys 0.69 keeps one yosys-abc process and talks to it through pipes. The
exchange lost a message once, and neither side times out. The cause inside
Yosys was not found, and the flow's own files are not to be changed.

## 3 Fix

flow/run.sh runs synthesis as a step of its own through flow/bounded.sh,
under a limit of 300 s against a normal 10 s. On a hang, timeout ends the
step's whole process group (Yosys and yosys-abc), sends KILL 10 s after
TERM if needed, and the step is run once more from clean_synth, with the
line `bounded.sh: synthesis hung after 300 s, retrying once` on the error
output. A second hang fails the bench; a synthesis that fails by itself is
not retried. The rest of the flow then runs unchanged.

tests/test_flow_bounded.py runs the step with stand-in commands: one that
returns, one that fails, one that hangs once, one that hangs twice, one
whose child would outlive it (as yosys-abc would), one that ignores TERM,
and garbled calls. The real hang was not reproduced, so the retry has not
run on Yosys itself.
