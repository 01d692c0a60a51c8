# Empty corner list
name    = "pair"
signoff = "pair"
kit     = "asap7"
corners = []
lib_dir = "build/pair/lib"
seeds   = [1]
cells   = ["INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L"]
