# Process corners

CORNERS = {
    "tt": {"vdd": 3.3, "vddl": 1.8, "temp": 27},
    "ss": {"vdd": 3.0, "vddl": 1.6, "temp": -40},
    "ff": {"vdd": 3.6, "vddl": 1.95, "temp": 85},
}
