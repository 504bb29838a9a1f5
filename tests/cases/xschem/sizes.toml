# Sizes of the test cells, in um
w_unit = 2
l_unit = 1
w_res = 0.35
l_res = 20
w_cap = 5
l_cap = 5
w_load = 4
l_load = 1
