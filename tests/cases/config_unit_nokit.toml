# One inverter of one corner under a kit name that this project does not know
name    = "unit"
signoff = "unit"
kit     = "nokit"
corners = ["tt"]
lib_dir = "build/unit/lib"
seeds   = [1]
cells   = ["INVx2_ASAP7_75t_R"]
