[pins.D]
direction = "input"

[pins.GATE]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[ff]
names = ["IQ", "IQ_N"]
clocked_on = "GATE"
next_state = "D"

[latch]
names = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"
