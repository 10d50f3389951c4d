cell = "sky130_fd_sc_hd__dfrtp_4"
ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.RESET_B]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[storage]
group = "ff"
variables = ["IQ", "IQ_N"]

[storage.attributes]
clear = "!RESET_B"
clocked_on = "CLK"
next_state = "D"

[leakage]
pins = ["CLK", "D", "RESET_B", "Q"]

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
edge = [{ edge = "rise", side = { RESET_B = 1 } }, { edge = "fall", side = { RESET_B = 1 } }]

# the clear arc starts from Q high and ends with Q low
[[arc]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
edge = [{ edge = "fall" }]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "RESET_B"
sdf_cond = "RESET_B === 1'b1"
edge = [
    { edge = "rise", side = { RESET_B = 1 }, criterion = "pushout", output_edge = "rise" },
    { edge = "fall", side = { RESET_B = 1 }, criterion = "pushout", output_edge = "fall" },
]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "RESET_B"
sdf_cond = "RESET_B === 1'b1"
edge = [
    { edge = "rise", side = { RESET_B = 1 }, criterion = "pushout", output_edge = "fall" },
    { edge = "fall", side = { RESET_B = 1 }, criterion = "pushout", output_edge = "rise" },
]

# a recovery that is met lets the clock edge store D = 1 over the cleared value
[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
edge = [{ edge = "rise", side = { D = 1 }, criterion = "pushout", output_edge = "rise" }]

# a removal that is met keeps the cleared value through the clock edge
[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
edge = [{ edge = "rise", side = { D = 1 }, criterion = "glitch" }]

[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
edge = [
    { edge = "rise", side = { D = 1, RESET_B = 1 }, criterion = "pushout", output_edge = "rise" },
    { edge = "rise", side = { D = 0, RESET_B = 1 }, criterion = "pushout", output_edge = "fall" },
    { edge = "fall", side = { D = 1, RESET_B = 1 }, criterion = "pushout", output_edge = "rise" },
    { edge = "fall", side = { D = 0, RESET_B = 1 }, criterion = "pushout", output_edge = "fall" },
]

# a low pulse on RESET_B must clear a stored 1
[[arc]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
edge = [{ edge = "fall", side = { D = 1 }, criterion = "pushout", output_edge = "fall" }]
