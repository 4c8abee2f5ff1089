* rl: differential return loss of ffe_driver with pad_esd at txp/txn (Quad-Carve)
*
* Method: small-signal .ac from 10 MHz to 5 GHz (500 points, 10 MHz apart) with a
* differential 100 ohm port at the pads: a source of +0.5 V and one of -0.5 V AC
* (1 V differential), each behind 50 ohm to vcc, standing where the channel's
* 50 ohm per side would be. With single-ended 50 ohm references the port's
* differential reflection is Sdd11 = 2 (v(txp) - v(txn)) / 1 V - 1, and the
* return loss is -20 log10 |Sdd11|. The driver is powered and biased at its DC
* operating point: FFE off (all codes 0), main's inputs held at L1 (mainp high at
* vcc, mainn at vcc - 0.3 V) and pre's and post's both at vcc, as their carve_mux4
* rest when powered down at code 0 (spice/qc_tx.spice), through 60 ohm, the
* output resistance of carve_mux4. vb comes from a bias stand-in of the kit's
* devices (this deck also serves the driver's own configuration, which lists only
* ffe_driver and pad_esd): a 50 uA reference with 1 Mohm of output resistance into
* one tail unit (npn13G2v Nx=1 El=1 over the 2 kohm rppd), an npn13G2v follower as
* beta helper and 0.6 pF of MIM on vb (bias_gen decouples each line with 1.35 pF).
* Prints rl_min_db (the worst over the band, the specification's row), rl_1ghz_db,
* rl_5ghz_db, and icc_ma, the vcc current at the operating point (tails biased).

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias stand-in
iiref vcc bref 50u
rriref vcc bref 1meg
xqref bref vb_drv eref 0 npn13G2v Nx=1 El=1
xrref eref 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqhelp vcc bref vb_drv 0 npn13G2v Nx=1 El=1
xrhelp vb_drv 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb vb_drv 0 cap_cmim w=20e-6 l=20e-6 m=1

* tap inputs through 60 ohm: main at L1, pre and post powered down (both at vcc)
vmainp smainp vcc 0
vmainn smainn vcc -0.3
vprep sprep vcc 0
vpren spren vcc 0
vpostp spostp vcc 0
vpostn spostn vcc 0
rmainp smainp mainp 60
rmainn smainn mainn 60
rprep sprep prep 60
rpren spren pren 60
rpostp spostp postp 60
rpostn spostn postn 60

* FFE codes 0 through 1 kohm to vss
rk0 ffe_pre0 0 1k
rk1 ffe_pre1 0 1k
rk2 ffe_pre2 0 1k
rk3 ffe_pre3 0 1k
rk4 ffe_pre4 0 1k
rk5 ffe_pre5 0 1k
rk6 ffe_pre6 0 1k
rk7 ffe_pre7 0 1k
rk8 ffe_post0 0 1k
rk9 ffe_post1 0 1k
rk10 ffe_post2 0 1k
rk11 ffe_post3 0 1k
rk12 ffe_post4 0 1k
rk13 ffe_post5 0 1k
rk14 ffe_post6 0 1k
rk15 ffe_post7 0 1k

xdrv prep pren mainp mainn postp postn
+ ffe_pre0 ffe_pre1 ffe_pre2 ffe_pre3 ffe_pre4 ffe_pre5 ffe_pre6 ffe_pre7
+ ffe_post0 ffe_post1 ffe_post2 ffe_post3 ffe_post4 ffe_post5 ffe_post6 ffe_post7
+ txp txn vb_drv vcc vdd 0 ffe_driver
xpadp txp vcc 0 pad_esd
xpadn txn vcc 0 pad_esd

* the differential port: 1 V AC differential, 50 ohm per side to vcc
vportp sportp vcc dc 0 ac 0.5 0
vportn sportn vcc dc 0 ac 0.5 180
rportp sportp txp 50
rportn sportn txn 50

* KLU: with the extracted driver's coupling capacitors Sparse 1.3's factors fill in
.option klu
.control
set num_threads=1
op
let iccma = -i(vvcc) * 1e3
echo "icc_ma = $&iccma"
ac lin 500 10meg 5g
let sdd11 = 2 * (v(txp) - v(txn)) - 1
let rl = -db(sdd11)
meas ac rl_min min rl from=10meg to=5g
meas ac rl_1g find rl at=1g
meas ac rl_5g find rl at=5g
echo "rl_min_db = $&rl_min"
echo "rl_1ghz_db = $&rl_1g"
echo "rl_5ghz_db = $&rl_5g"
* the curve, for the datasheet's plot (tools/rl_plot.py reads it from the run folder)
wrdata rl_curve.txt rl
.endc
.end
