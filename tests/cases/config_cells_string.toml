# One cell written as a string, not a list
name    = "pair"
signoff = "pair"
kit     = "asap7"
corners = ["tt"]
lib_dir = "build/pair/lib"
seeds   = [1]
cells   = "BUFx4"
