# -----------------------------------------------------------------------------
# plateau_three_crossings.toml    Unseen plateau whose output crosses 0.07 V three times
# -----------------------------------------------------------------------------

# Drawn by adcurra verify for INVx2_ASAP7_75t_SL, arc A to Y, seed 27183, input
# rising. The model's DC output at the plateau level lies 4.4 mV under the lower
# slew threshold, so the output falls through 0.07 V, parks under it, is kicked
# back over it when the input resumes and falls again.
cell  = "INVx2_ASAP7_75t_SL"
edge  = "rise"
seed  = 27183
slew  = 6.272529034219604e-12     # s, 10-90 % of the input's ramp
load  = 1.50518409546859e-15      # F
level = 0.38199258185745233       # V, plateau
hold  = 3.941568707206763e-11     # s
