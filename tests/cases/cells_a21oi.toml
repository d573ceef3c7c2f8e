[pins.A1]
direction = "input"

[pins.A2]
direction = "input"

[pins.B1]
direction = "input"

[pins.Y]
direction = "output"
function = "!((A1&A2)|B1)"
