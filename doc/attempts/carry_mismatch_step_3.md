# carry_mismatch_step, attempt 3

The row carry_mismatch_step of the sign-off configuration was missed on the extracted core, and this attempt did not meet it in a way that could be kept. The attempt, its figures and its verdict, from the design notes that record it:

Unit devices at W=1.99 to move the nominal step: 0.318 MHz at ss, missed, because the steps spread over 1.98 LSB at ss against a window of 1.94 LSB; withdrawn (same section).
