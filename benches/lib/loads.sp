* ==============================================================================
* loads.sp   Loads on the converter outputs
* ==============================================================================

CL0    dout0    0   10f                           $ readout input and wire
CL1    dout1    0   10f
CL2    dout2    0   10f
CL3    dout3    0   10f
CL4    dout4    0   10f
CL5    dout5    0   10f
CL6    dout6    0   10f
CL7    dout7    0   10f
CL8    dout8    0   10f
CL9    dout9    0   10f
CL10   dout10   0   10f
CLF0   dfrac0   0   10f
CLF1   dfrac1   0   10f
CLF2   dfrac2   0   10f
CLV    valid    0   10f
CLE    err      0   10f
