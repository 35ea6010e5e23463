* Made-up stand-in for a combined model set, in the form that the res_xhigh_po card reader takes
.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.include parameters.spice
.include resistors.spice
.endl tt
