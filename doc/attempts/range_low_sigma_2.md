# range_low_sigma, attempt 2

The row range_low_sigma of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

The reference mirror's output side only as four W=2 L=16: the DAC current moved by 4.6 to 6.7 % over the corners and the wake still slowed; withdrawn (same section).
