# carry_mismatch_step, attempt 1

The row carry_mismatch_step of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

Every source and replica device a stack of two W=4 L=20: 0.266 MHz at ss, met, but the wake to 1 % at ss slowed from 0.40 to 2.54 us and the bias loop kept -2.1 deg of margin at ff; withdrawn (starve_dac design notes, Attempts on the carry step, 2026-12-21).
