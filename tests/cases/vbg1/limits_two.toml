# Two corners and the VBG1 row, in the shape of the reference pair limits

kind = "analog"
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 27

[[spec]]
name = "vbg1_flat"
figure = "tcsweep.vbg1_tc_ppm"
max = 30
unit = "ppm/°C"

[[spec]]
name = "dv_tracking"
figure = "tcsweep.dv_tc_ppm"
min = 1300
max = 1620
unit = "ppm/°C"
