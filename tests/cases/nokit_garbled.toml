name = "nokit_garbled"
group = "ff"
inputs = ["CLK", "D"
