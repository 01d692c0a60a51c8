# Empty cell list
name    = "pair"
kit     = "asap7"
corners = ["tt"]
lib_dir = "build/pair/lib"
cells   = []
