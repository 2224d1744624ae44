# Synthetic cases of the logic bench. Every corner of the locked limits also runs with the off-chip
# resistor at 240 ohm and no added offset; those cases are made from the corner list, not from this file.
# Keys: corners, mode (zq or full), expect (converge, zq_flag or train_fail), same_codes_as and the
# plusargs of byte_tb. The bench reads [[case]] tables only and stops on any other.

[[case]]
name = "rzq_120"
corners = ["tt", "ss", "ff"]
mode = "zq"
expect = "zq_flag"
rzq = 120

[[case]]
name = "rzq_480"
corners = ["tt", "ss", "ff"]
mode = "zq"
expect = "zq_flag"
rzq = 480

# One search alone would stay inside 36 to 44 ohm, so the codes must be within one of the 0 mV codes
[[case]]
name = "zq_offset_plus20"
corners = ["tt", "ss", "ff"]
mode = "zq"
expect = "converge"
zq_extra_offset_mv = 20
same_codes_as = "corner"

[[case]]
name = "zq_offset_minus20"
corners = ["tt", "ss", "ff"]
mode = "zq"
expect = "converge"
zq_extra_offset_mv = -20
same_codes_as = "corner"

# The strobe phase over one UI in 16 steps at ff, where a line of one UI would cut the eye in two
[[case]]
name = "strobe_phase"
corners = ["ff"]
mode = "full"
expect = "converge"
strobe_shift_ps = [0.0, 39.0625, 78.125, 117.1875, 156.25, 195.3125, 234.375, 273.4375,
                   312.5, 351.5625, 390.625, 429.6875, 468.75, 507.8125, 546.875, 585.9375]

# Divider releases up to three strobe periods apart across the byte, which also spreads the FIFO latencies
[[case]]
name = "divider_phases"
corners = ["ss"]
mode = "full"
expect = "converge"
divider_phases = "02130213"

# After bring-up, delay overrides step the line to code 255 and then down to 0 with the dividers running.
# Mission data is checked at both codes, which the model must pass at the trained Vref.
[[case]]
name = "code_255_to_0"
corners = ["tt"]
mode = "full"
expect = "converge"
start_delay_code = 255

[[case]]
name = "no_eye"
corners = ["tt"]
mode = "full"
expect = "train_fail"
no_eye = 1
