* small, garbled: Cw3 has a value that is no number (tests/test_reduce_pex.py)
* fb is a floating node with three neighbours, fc and fd a chain of two; mid_w hangs on
* a wire resistor and has a holder too, so it is no floating node
.subckt small inp out vcc vss
X1 inp mid vss rppd l=2u w=0.5u b=0
X2 mid out vss rppd l=2u w=0.5u b=0
X3 out vcc vss vss npn13G2 Nx=1
Rw0 mid mid_w 1.5
Cw0 fb vss 6f
Cw1 out fb 3e-15
Cw2 fb inp 1e-15
Cw3 fc vss 4e-15x
Cw4 fc fd 1e-15
Cw5 fd vss 3e-15
Cw6 out fd 1e-15
Cw7 inp vcc 5e-17
Cw8 mid_w vcc 1.5e-16
Cw9 vcc mid_w 5e-17
Cw10 mid vss 9e-17
Cw11 inp vss 2e-15
Cw12 out vss 5e-15
Cw13 vcc vss 1e-14
Cw14 mid out 9.9e-17
Cw15 inp mid 1.01e-16
Rfloat0 fb 0 1e15
Rfloat1 fc 0 1e15
Rfloat2 fd 0 1e15
Rfloat3 mid_w 0 1e15
.ends small
