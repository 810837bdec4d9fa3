# range_high_sigma, attempt 1

The row range_high_sigma of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

Reference mirror at four times its area (stacks of two W=4 L=16): 1.15 % at ff, missed, and the wake from sleep at ss doubled; withdrawn (starve_dac design notes, Frequency sigma on the extracted core, 2026-12-21).
