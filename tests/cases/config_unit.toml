# One inverter of one corner, for the command tests
name    = "unit"
signoff = "unit"
kit     = "asap7"
corners = ["tt"]
lib_dir = "build/unit/lib"
seeds   = [1]
cells   = ["INVx2_ASAP7_75t_R"]
