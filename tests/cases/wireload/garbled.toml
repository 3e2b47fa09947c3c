[[spec]]
name = "floor"
figure = "osc.floor_ghz"
min = seven
