# Test case: six judged sample_clk edges and one closing edge, against windows.lib
#
# Waveforms are breakpoints (ns, V) joined by straight lines. Every ramp takes 50 ps, so its
# 50 % point is 25 ps in and its 20 to 80 % slew is 30 ps.
#
# edge  clock           nearest D crossing           window                 judged  D  random_bit read
# 0     rising 1.0      rising 0.5                    -                      yes     1  1.2 V
# 1     falling 2.0     falling 1.97, 30 ps before    setup -0.010, from 2.0 yes     0  0 V
# 2     rising 3.0      rising 2.959, 41 ps before    setup 0.040            yes     1  0 V, mismatch
# 3     falling 4.0     falling 4.061, 61 ps after    hold 0.060             yes     1  1.2 V
# 4     rising 5.0      rising 5.049, 49 ps after     hold 0.050             no      0  0.6 V, off the rails
# 5     falling 6.0     -                             -                      yes     1  1.2 V
# 6     rising 7.0      closes edge 5

vdd = 1.2
edges = 6
mismatches = 2
judged = 5

clock = [[0, 0], [0.975, 0], [1.025, 1.2], [1.975, 1.2], [2.025, 0], [2.975, 0], [3.025, 1.2],
         [3.975, 1.2], [4.025, 0], [4.975, 0], [5.025, 1.2], [5.975, 1.2], [6.025, 0], [6.975, 0],
         [7.025, 1.2], [7.05, 1.2]]

d = [[0, 0], [0.475, 0], [0.525, 1.2], [1.945, 1.2], [1.995, 0], [2.934, 0], [2.984, 1.2],
     [4.036, 1.2], [4.086, 0], [5.024, 0], [5.074, 1.2], [7.05, 1.2]]

random_bit = [[0, 0], [1.4, 0], [1.45, 1.2], [2.4, 1.2], [2.45, 0], [4.4, 0], [4.45, 1.2], [5.4, 1.2],
              [5.45, 0.6], [6.4, 0.6], [6.45, 1.2], [7.05, 1.2]]
