[pins.A]
direction = "input"

[pins.Y]
direction = "output"
function = "!(A&B)"
