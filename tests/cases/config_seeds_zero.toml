# Seeds from zero
name    = "pair"
signoff = "pair"
kit     = "asap7"
corners = ["tt"]
lib_dir = "build/pair/lib"
seeds   = [0]
cells   = ["INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L"]
