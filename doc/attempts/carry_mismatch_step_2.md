# carry_mismatch_step, attempt 2

The row carry_mismatch_step of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

Binary feed of series pairs and a coarse split of four times the area: every carry step negative (-0.488 MHz at ff) from a feed 5 % heavy, and a wake of 0.61 to 0.98 us; withdrawn (same section).
