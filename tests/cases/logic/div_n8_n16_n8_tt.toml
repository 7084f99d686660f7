# DIV written from N = 8 to 16 and back: each move of more than 2 runs the full band search
name = "div_n8_n16_n8_tt"
scenario = "relock"
corner = "tt"
n = 8
steps = [16, 8]
[expect]
outcome = "lock"
band = 0
search = true
max_relock_us = 1.5
