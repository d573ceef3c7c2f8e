# Delay-table points where a probe with the characteriser's own sample decks, one run per side state, found the
# written transition apart from the state whose delay is written (issue 33, at tt_025C_1v80 with straight ramps
# and an ideal capacitor). The validation simulates each point again in every side state and holds the table read
# there to the same bound as its check points. The probe's figures stand in each case's comment and are not read.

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
