# -----------------------------------------------------------------------------
# plateau_level_60ps.toml    Plateau whose DC output lies just over 0.07 V
# -----------------------------------------------------------------------------

# NOR2x1_L, arc A to Y with B at 0, input falling at a 60 ps (10-90 %) rate to
# 0.55 VDD, held 100 ps, then on to 0 V. The kit cell's DC output at that input
# is 72.36 mV, 2.36 mV over the lower slew threshold, so the output creeps
# toward it during the hold and the time of its 0.07 V crossing follows the
# model's DC level.
cell  = "NOR2x1_ASAP7_75t_L"
pin   = "A"
edge  = "fall"
slew  = 60e-12      # s
load  = 3.3e-15     # F
level = 0.385       # V
hold  = 100e-12     # s
