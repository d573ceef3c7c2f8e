# Delay-table points where a probe found a written table apart from a simulation of the cell, at tt_025C_1v80
# with straight ramps and an ideal capacitor. The validation simulates each point again in every side state
# and holds the table read there to the same bound as its check points. The probe's figures stand in each
# case's comment and are not read.
#
# Issue 33: the written transition of a clear arc apart from the state whose delay is written, found with the
# characteriser's own sample decks, one run per side state.

# GATE=0 (either D) 412.60 ps with a fall transition of 72.93 ps, GATE=1 D=1 411.32 ps with 66.60 ps, table 66.69 ps
[[case]]
name = "issue 33 hdll dlrtp_1 RESET_B clear fall_transition at 1500 ps, 4.7043 fF"
library = "sky130_fd_sc_hdll"
cell = "dlrtp_1"
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"
table = "fall_transition"
slew_ps = 1500.0
load_ff = 4.7043

# CLK=0 690.45 and 690.52 ps with a fall transition of 91.28 ps, CLK=1 690.24 ps with 106.9 ps, table 96.746 ps
[[case]]
name = "issue 33 hd dfrtp_1 RESET_B clear fall_transition at 1500 ps, 15.235 fF"
library = "sky130_fd_sc_hd"
cell = "dfrtp_1"
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"
table = "fall_transition"
slew_ps = 1500.0
load_ff = 15.235

# the slowest state's fall transition 53.3 ps, table 49.67 ps
[[case]]
name = "issue 33 hdll dlrtp_1 RESET_B clear fall_transition at 650.74 ps, 4.7043 fF"
library = "sky130_fd_sc_hdll"
cell = "dlrtp_1"
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"
table = "fall_transition"
slew_ps = 650.74
load_ff = 4.7043

# the slowest state's fall transition 48.1 ps, table 44.32 ps
[[case]]
name = "issue 33 hd dlrtp_1 RESET_B clear fall_transition at 650.74 ps, 5.4943 fF"
library = "sky130_fd_sc_hd"
cell = "dlrtp_1"
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"
table = "fall_transition"
slew_ps = 650.74
load_ff = 5.4943

# Issue 34: rise transitions of a21oi_2 at slow inputs and light loads, A2=1 or A1=1 with B1=0. At filing the table
# read 84.17 ps (hdll A1 at 428.62 ps, 0.5 fF) against 78.44 ps from a direct run. Y rises there through the PMOS
# stack, and the stack node left after Y fell sets the edge: a run whose falling ramp came 0.3 ns to 10 ns after
# the end of its rising one gave 81.6 ps to 77.8 ps, and the same edge from its own operating point 74.51 ps.
[[case]]
name = "issue 34 hdll a21oi_2 A1 rise_transition at 428.62 ps, 0.5 fF"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
related_pin = "A1"
pin = "Y"
timing_type = "combinational"
table = "rise_transition"
slew_ps = 428.62
load_ff = 0.5

# at filing: table 92.09 ps, direct run 86.71 ps
[[case]]
name = "issue 34 hdll a21oi_2 A1 rise_transition at 428.62 ps, 1.1772 fF"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
related_pin = "A1"
pin = "Y"
timing_type = "combinational"
table = "rise_transition"
slew_ps = 428.62
load_ff = 1.1772

# at filing: table 92.60 ps, direct run 87.75 ps
[[case]]
name = "issue 34 hdll a21oi_2 A2 rise_transition at 428.62 ps, 0.5 fF"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
related_pin = "A2"
pin = "Y"
timing_type = "combinational"
table = "rise_transition"
slew_ps = 428.62
load_ff = 0.5

# at filing: table 74.12 ps, direct run 70.28 ps
[[case]]
name = "issue 34 hd a21oi_2 A1 rise_transition at 428.62 ps, 0.5 fF"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
related_pin = "A1"
pin = "Y"
timing_type = "combinational"
table = "rise_transition"
slew_ps = 428.62
load_ff = 0.5

# a fitted kit point; at filing: table 110.02 ps, direct run 103.9 ps
[[case]]
name = "issue 34 hdll a21oi_2 A1 rise_transition at 650.74 ps, 0.5 fF"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
related_pin = "A1"
pin = "Y"
timing_type = "combinational"
table = "rise_transition"
slew_ps = 650.74
load_ff = 0.5

# Issue 35: hd inv_8 cell_fall read between index points at slow inputs, where the output falls before the
# input's midpoint and the table bends sharply with load and slew. The two loads are log middles of grid
# intervals, and so is the transition.

# at filing: table 17.56 ps, the characteriser's own deck 19.71 ps
[[case]]
name = "issue 35 hd inv_8 A cell_fall at 1217.4 ps, 16.553 fF"
library = "sky130_fd_sc_hd"
cell = "inv_8"
related_pin = "A"
pin = "Y"
timing_type = "combinational"
table = "cell_fall"
slew_ps = 1217.4
load_ff = 16.553

# at filing: table 64.80 ps, the characteriser's own deck 68.23 ps
[[case]]
name = "issue 35 hd inv_8 A cell_fall at 1217.4 ps, 31.277 fF"
library = "sky130_fd_sc_hd"
cell = "inv_8"
related_pin = "A"
pin = "Y"
timing_type = "combinational"
table = "cell_fall"
slew_ps = 1217.4
load_ff = 31.277
