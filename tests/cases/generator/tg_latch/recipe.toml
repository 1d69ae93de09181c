cell = "tg_latch"
kind = "logic"

[[stage]]
name = "enable"
devices = ["XEN", "XEP"]

[[stage]]
name = "pass"
devices = ["XTN", "XTP"]

[[stage]]
name = "inv"
devices = ["XIN", "XIP"]

[pins.D]
direction = "input"
track = 4

[pins.EN]
direction = "input"
track = 4

[pins.Q]
direction = "output"
track = 5
function = "IQN"
