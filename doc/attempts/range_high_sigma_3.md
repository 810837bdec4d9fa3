# range_high_sigma, attempt 3

The row range_high_sigma of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

The vbn diode pair, the mirror and the vbp diode at four times their area at L=3: 0.63 % at ff, met, but the ratio to the L=1.5 starve devices moved f(1023) at ss to 381.7 MHz, below 412; withdrawn (same section).
