# Input pin energies where a direct run found a written file apart from a simulation of the cell, at tt_025C_1v80
# with straight ramps. The validation holds the pin's own internal_power group (the one without related_pin), read
# at each case's transition as OpenSTA reads it, to the mean over the states that leave every output still, with
# the energy bound of its check points. The direct runs' figures stand in the comments and are not read.
#
# Issue 36: a21oi_2 has no internal_power group of its own on A1, A2 or B1 in either library, so a power tool reads
# 0 for an input edge that leaves Y still. At filing, direct runs (0.5 fF on Y, the energy of VPWR and VPB over the
# edge, transitions from 10 ps to 1.5 ns) gave as the mean over those states: hdll A1 and A2 +7.4 to +8.9 fJ
# falling and -6.8 to -7.9 fJ rising, hd A1 and A2 +6.1 to +7.6 fJ falling and -5.8 to -6.5 fJ rising, hdll B1
# +3.0 and -3.0 fJ, hd B1 +2.5 and -2.5 fJ. Own decks of the review of issue 36, kept outside the repository (each
# instance on supplies of its own, 0.5 fF on Y, a step of at most 0.5 ps), give the mean over the same states in
# each case's comment: a rise from the operating point with the pin low, and a fall both 1 ns after that rise and
# from the operating point with the pin high.

# own decks: +7.98 fJ 1 ns after the pin rose, +8.18 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A1 fall_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A1"
table = "fall_power"
slew_ps = 10.0

# own decks: +8.12 fJ 1 ns after the pin rose, +8.18 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A1 fall_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A1"
table = "fall_power"
slew_ps = 1500.0

# own decks: -7.50 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A1 rise_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A1"
table = "rise_power"
slew_ps = 10.0

# own decks: -7.76 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A1 rise_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A1"
table = "rise_power"
slew_ps = 1500.0

# own decks: +7.67 fJ 1 ns after the pin rose, +7.88 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A2 fall_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A2"
table = "fall_power"
slew_ps = 10.0

# own decks: +7.77 fJ 1 ns after the pin rose, +7.83 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A2 fall_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A2"
table = "fall_power"
slew_ps = 1500.0

# own decks: -7.50 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A2 rise_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A2"
table = "rise_power"
slew_ps = 10.0

# own decks: -7.77 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 A2 rise_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "A2"
table = "rise_power"
slew_ps = 1500.0

# own decks: +3.03 fJ 1 ns after the pin rose, +4.82 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 B1 fall_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "B1"
table = "fall_power"
slew_ps = 10.0

# own decks: +3.03 fJ 1 ns after the pin rose, +4.83 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 B1 fall_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "B1"
table = "fall_power"
slew_ps = 1500.0

# own decks: -3.03 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 B1 rise_power at 10 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "B1"
table = "rise_power"
slew_ps = 10.0

# own decks: -3.03 fJ from the operating point
[[case]]
name = "issue 36 hdll a21oi_2 B1 rise_power at 1500 ps"
library = "sky130_fd_sc_hdll"
cell = "a21oi_2"
pin = "B1"
table = "rise_power"
slew_ps = 1500.0

# own decks: +6.68 fJ 1 ns after the pin rose, +6.85 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A1 fall_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A1"
table = "fall_power"
slew_ps = 10.0

# own decks: +6.80 fJ 1 ns after the pin rose, +6.85 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A1 fall_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A1"
table = "fall_power"
slew_ps = 1500.0

# own decks: -6.25 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A1 rise_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A1"
table = "rise_power"
slew_ps = 10.0

# own decks: -6.43 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A1 rise_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A1"
table = "rise_power"
slew_ps = 1500.0

# own decks: +6.36 fJ 1 ns after the pin rose, +6.54 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A2 fall_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A2"
table = "fall_power"
slew_ps = 10.0

# own decks: +6.45 fJ 1 ns after the pin rose, +6.50 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A2 fall_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A2"
table = "fall_power"
slew_ps = 1500.0

# own decks: -6.27 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A2 rise_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A2"
table = "rise_power"
slew_ps = 10.0

# own decks: -6.45 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 A2 rise_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "A2"
table = "rise_power"
slew_ps = 1500.0

# own decks: +2.49 fJ 1 ns after the pin rose, +4.31 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 B1 fall_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "B1"
table = "fall_power"
slew_ps = 10.0

# own decks: +2.49 fJ 1 ns after the pin rose, +4.32 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 B1 fall_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "B1"
table = "fall_power"
slew_ps = 1500.0

# own decks: -2.49 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 B1 rise_power at 10 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "B1"
table = "rise_power"
slew_ps = 10.0

# own decks: -2.49 fJ from the operating point
[[case]]
name = "issue 36 hd a21oi_2 B1 rise_power at 1500 ps"
library = "sky130_fd_sc_hd"
cell = "a21oi_2"
pin = "B1"
table = "rise_power"
slew_ps = 1500.0
