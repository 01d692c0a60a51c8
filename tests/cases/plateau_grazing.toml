# -----------------------------------------------------------------------------
# plateau_grazing.toml    Plateau whose direct output grazes 0.07 V
# -----------------------------------------------------------------------------

# The unseen plateau of plateau_three_crossings.toml held 3 mV lower. The
# direct run dips through 0.07 V for 0.4 ps before the final fall, and the
# model parks just over it and crosses it once.
cell  = "INVx2_ASAP7_75t_SL"
edge  = "rise"
seed  = 27183
slew  = 6.272529034219604e-12     # s, 10-90 % of the input's ramp
load  = 1.50518409546859e-15      # F
level = 0.37895                  # V, plateau, 3 mV under the case of plateau_three_crossings.toml
hold  = 3.941568707206763e-11     # s
