# Loop gains with a known crossover and phase margin

[one_pole]
gain = 1000.0
poles_hz = [1e3]

[two_pole]
gain = 5000.0
poles_hz = [1.6e3, 16e6]

[three_pole]
gain = 20000.0
poles_hz = [100.0, 5e6, 40e6]
