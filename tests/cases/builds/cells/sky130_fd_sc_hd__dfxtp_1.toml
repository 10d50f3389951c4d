cell = "sky130_fd_sc_hd__dfxtp_1"
ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[storage]
group = "ff"
variables = ["IQ", "IQ_N"]

[storage.attributes]
clocked_on = "CLK"
next_state = "D"

[leakage]
pins = ["CLK", "D", "Q"]

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
edge = [{ edge = "rise" }, { edge = "fall" }]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
edge = [
    { edge = "rise", criterion = "pushout", output_edge = "rise" },
    { edge = "fall", criterion = "pushout", output_edge = "fall" },
]

# a hold that is met keeps the value stored before the moving edge
[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
edge = [
    { edge = "rise", criterion = "pushout", output_edge = "fall" },
    { edge = "fall", criterion = "pushout", output_edge = "rise" },
]

# a pulse serves both stored values, so each is measured and the wider written
[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
edge = [
    { edge = "rise", side = { D = 1 }, criterion = "pushout", output_edge = "rise" },
    { edge = "rise", side = { D = 0 }, criterion = "pushout", output_edge = "fall" },
    { edge = "fall", side = { D = 1 }, criterion = "pushout", output_edge = "rise" },
    { edge = "fall", side = { D = 0 }, criterion = "pushout", output_edge = "fall" },
]
