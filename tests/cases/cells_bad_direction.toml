[pins.A]
direction = "inout"

[pins.Y]
direction = "output"
function = "!A"
