# Constraint points where a probe with its own decks and bisection found a written table optimistic (design review,
# findings H1, H2 and H4), with the probe's own bisected value. The validation bisects each point again and holds
# the table read there to both, within the 3 ps class bound.
# The probe values of H1 are the release build's table read at the point less the probe's measured error.

[[case]]
name = "H1 hd dfstp_2 SET_B recovery at 75.6 by 260.7 ps"
library = "sky130_fd_sc_hd"
cell = "dfstp_2"
pin = "SET_B"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ps = 75.6
constrained_ps = 260.7
probe_ps = -47.858

[[case]]
name = "H1 hd dfstp_2 SET_B recovery at 1494 by 1269 ps"
library = "sky130_fd_sc_hd"
cell = "dfstp_2"
pin = "SET_B"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ps = 1494.0
constrained_ps = 1269.0
probe_ps = -159.569

[[case]]
name = "H1 hdll dfstp_2 SET_B recovery at 705.6 by 1411 ps"
library = "sky130_fd_sc_hdll"
cell = "dfstp_2"
pin = "SET_B"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ps = 705.6
constrained_ps = 1411.0
probe_ps = -125.479

[[case]]
name = "H1 hdll dfstp_2 SET_B recovery at 1170 by 1160 ps"
library = "sky130_fd_sc_hdll"
cell = "dfstp_2"
pin = "SET_B"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ps = 1170.0
constrained_ps = 1160.0
probe_ps = -150.027

[[case]]
name = "H2 hd dlrtp_1 D setup at 168.7 by 115.3 ps"
library = "sky130_fd_sc_hd"
cell = "dlrtp_1"
pin = "D"
timing_type = "setup_falling"
table = "fall_constraint"
related_ps = 168.7
constrained_ps = 115.3
probe_ps = 16.602

# A further history, found by the second deck of H2: the latch closed holding the value for 1 ns and opened again
# without a write leaves the feedback stack node at +0.54 V, where the operating point has 0.009 V. Its bisection
# in the project's own deck is not one of the histories written.
[[case]]
name = "H2 hd dlrtp_1 D setup at 188 by 70.71 ps, latch reopened"
library = "sky130_fd_sc_hd"
cell = "dlrtp_1"
pin = "D"
timing_type = "setup_falling"
table = "fall_constraint"
related_ps = 188.0
constrained_ps = 70.71
probe_ps = -6.0

# A latch cleared from the operating point, released, and then opened on a 1 leaves the feedback pull-down stack
# node (net101 in the hdll netlist) at about -0.32 V, where the preamble without a clear leaves +0.76 V. Both cases
# run that sequence with every edge at the 10 ps index, GATE opening 0.3 ns after the release and closing 0.3 ns
# later. The hdll value is the boundary of a bisection of its own at reltol 1e-4, the same at largest steps of
# 0.5 and 2 ps.
[[case]]
name = "hdll dlrtp_1 D hold at 10 by 10 ps, after a clear"
library = "sky130_fd_sc_hdll"
cell = "dlrtp_1"
pin = "D"
timing_type = "hold_falling"
table = "fall_constraint"
related_ps = 10.0
constrained_ps = 10.0
probe_ps = -30.75

[[case]]
name = "hd dlrtp_1 D hold at 10 by 10 ps, after a clear"
library = "sky130_fd_sc_hd"
cell = "dlrtp_1"
pin = "D"
timing_type = "hold_falling"
table = "fall_constraint"
related_ps = 10.0
constrained_ps = 10.0
probe_ps = -28.3
