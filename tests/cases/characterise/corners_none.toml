kind = "cells"

[library]
cells = ["gs_mux2_x1"]
