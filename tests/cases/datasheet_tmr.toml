name = "hiward_tmrdfrq_1"
about = "TMR D flip-flop with active-low reset, X1"
inputs = ["D", "CLK", "RESET_B"]
outputs = ["Q"]
function = "IQ"
ports = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]

# rising-edge flip-flop, cleared while RESET_B is low
[flop]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
