* clk_tree: fans the corrected I and Q clocks (2.5 GHz, L2 levels) out to the
* retiming latches, the three carve_mux4 and the divider, through cml_buf stages.
*
* I and Q take the same path (two cml_buf deep to every load), so that their
* delays match to the spread of the buffers' loads: the retiming latches and the
* carve windows see the same 1-UI spacing as the clocks at the pins.
*   I: dcc_corr -> xbi0 -> xbir (10 retiming latches)
*                       -> xbic (3 carve_mux4: their I inputs)
*                       -> xbid (cml_div2)
*   Q: dcc_corr -> xbq0 -> xbqr (8 retiming latches)
*                       -> xbqc (3 carve_mux4: their Q inputs)
*                       -> xbqd (no load but 10 fF of wire: it keeps the load of xbq0
*                                equal to that of xbi0, so that I and Q keep 1 UI apart)
* cml_buf: about 2 mA each (pair 1 mA, followers 2 x 0.5 mA); 8 buffers, 16 mA.
*
* Ports: iip iin qip qin (from the two dcc_corr), ri ci di (I to retime, carve,
*        divider) and rq cq (Q to retime, carve), each p/n, vb vcc vss
.subckt clk_tree iip iin qip qin rip rin cip cin dip din rqp rqn cqp cqn vb vcc vss
* cml_buf ports: ip in op on vb vcc vss
xbi0 iip iin i0p i0n vb vcc vss cml_buf
xbir i0p i0n rip rin vb vcc vss cml_buf
xbic i0p i0n cip cin vb vcc vss cml_buf
xbid i0p i0n dip din vb vcc vss cml_buf
xbq0 qip qin q0p q0n vb vcc vss cml_buf
xbqr q0p q0n rqp rqn vb vcc vss cml_buf
xbqc q0p q0n cqp cqn vb vcc vss cml_buf
xbqd q0p q0n qdp qdn vb vcc vss cml_buf
* the dummy's outputs carry the wire of an unused branch (wire capacitance)
ccqdp qdp vss 10f
ccqdn qdn vss 10f
.ends clk_tree
