* nearend: ffe_driver with pad_esd, near-end swing and de-emphasis (Quad-Carve)
*
* What it runs. ffe_driver with one pad_esd on each pad into the far end placed at
* the pads (no channel): 50 ohm to vcc and 180 fF per side. Its tail bias vb is
* bias_gen's vb_drv line, from a 50 uA reference with 1 Mohm of output resistance.
* The three tap inputs come from cml-level sources, not from three carve_mux4: with
* the carving multiplexers (and their clock buffers) a run costs about three times
* as much, over the deck's budget of about 60 CPU s. Each source is a PWL at L1
* levels (high vcc, low vcc - 0.3 V) with 25 ps 10-90 % edges behind 60 ohm, the
* output resistance of carve_mux4 (its 60.5 ohm loads).
*
* Pattern: 12 bits repeated, 1111 0 1 0000 1 0, at 10 Gb/s; pre carries the bit
* after main's, post the bit before (docs/architecture.md, FFE). Bit n of the
* pattern is sent over [T0 + n UI, T0 + (n + 1) UI) with T0 = 400 ps. Two runs, from
* an operating point each: codes pre 0 / post 0 (taps off), then pre 0 / post 7
* (main 9), the largest setting that keeps a run level (post 8 cancels it). Each
* run is 2.85 ns; the second pattern period (bits 12 to 23) is measured.
*
* A bit's level is the average of v(txp) - v(txn) from 55 % to 80 % of a UI after
* the output crossing (the delay from the source's bit boundary to the pad
* crossing is measured at the falling edge into bit 16, taps off, and used for both
* runs). Levels, high minus low:
* run = settled run bits (14 high, 20 low: both neighbours and the bit before equal);
* trans = isolated bits (17 and 22 high, 16 and 23 low: both neighbours opposite).
*   swing_mvppd    run level with the taps off (mVppd)
*   deemph_min_db  20 log10(trans / run), taps off: 0 dB
*   deemph_max_db  20 log10(trans / run), post 7: 20 log10(16 / 2) = 18.1 dB nominal
* Also printed: the levels, the delays, the largest forward VBC of the driver's
* switching pairs (each pair base net against the collector it switches, over
* the run, at the nets' ports: the bus tab and the rail's top; the inner junction
* of every HBT is benches/ffe_driver_vbc.py's), the vcc current of the driver with
* its pads and far end (icc_ma).

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
* vdrv measures the vcc current of the driver, its pads and the far end
vdrv vcc vccd 0

* bias: bias_gen from a 50 uA reference with 1 Mohm of output resistance
iiref vcc iref 50u
rriref vcc iref 1meg
ren en vdd 1k
xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen

* the taps at L1 (300 mV a side), 25 ps edges, 12-bit pattern repeated, main and
* post from 60 ohm (main's carve_mux4 loads; post's are 121 ohm, on half the load).
* pre: code 0 in both runs, so its carve_mux4 is powered down (spice/qc_tx.spice) and
* both its outputs rest at vcc: held there. post toggles in both runs (in the taps-off
* run the lane would power it down: its pairs carry no tail current there, so only
* their input capacitance sees the edges).
vprep sprep vcc 0
rprep sprep prep 60
vpren spren vcc 0
rpren spren pren 60
vmainp smainp vcc pwl(0.00p 0 334.38p 0 365.62p -0.3 434.38p -0.3 465.63p 0 534.37p 0 565.62p -0.3 934.38p -0.3 965.62p 0 1034.38p 0 1065.62p -0.3 1134.38p -0.3 1165.62p 0 1200.00p 0 r=0 td=450p)
rmainp smainp mainp 60
vmainn smainn vcc pwl(0.00p -0.3 334.38p -0.3 365.62p 0 434.38p 0 465.63p -0.3 534.37p -0.3 565.62p 0 934.38p 0 965.62p -0.3 1034.38p -0.3 1065.62p 0 1134.38p 0 1165.62p -0.3 1200.00p -0.3 r=0 td=450p)
rmainn smainn mainn 60
vpostp spostp vcc pwl(0.00p -0.3 34.38p -0.3 65.62p 0 434.38p 0 465.63p -0.3 534.37p -0.3 565.62p 0 634.38p 0 665.63p -0.3 1034.38p -0.3 1065.62p 0 1134.38p 0 1165.62p -0.3 1200.00p -0.3 r=0 td=450p)
rpostp spostp postp 60
vpostn spostn vcc pwl(0.00p 0 34.38p 0 65.62p -0.3 434.38p -0.3 465.63p 0 534.37p 0 565.62p -0.3 634.38p -0.3 665.63p 0 1034.38p 0 1065.62p -0.3 1134.38p -0.3 1165.62p 0 1200.00p 0 r=0 td=450p)
rpostn spostn postn 60

* FFE codes, static, through 1 kohm from vss or vdd: taps off in the first run,
* kpost is raised to vdd for the second (post 7: thermometer, ffe_post0 to ffe_post6 high)
vkoff koff 0 0
vkpost kpost 0 0
rkpre0 ffe_pre0 koff 1k
rkpre1 ffe_pre1 koff 1k
rkpre2 ffe_pre2 koff 1k
rkpre3 ffe_pre3 koff 1k
rkpre4 ffe_pre4 koff 1k
rkpre5 ffe_pre5 koff 1k
rkpre6 ffe_pre6 koff 1k
rkpre7 ffe_pre7 koff 1k
rkpost0 ffe_post0 kpost 1k
rkpost1 ffe_post1 kpost 1k
rkpost2 ffe_post2 kpost 1k
rkpost3 ffe_post3 kpost 1k
rkpost4 ffe_post4 kpost 1k
rkpost5 ffe_post5 kpost 1k
rkpost6 ffe_post6 kpost 1k
rkpost7 ffe_post7 koff 1k

xdrv prep pren mainp mainn postp postn
+ ffe_pre0 ffe_pre1 ffe_pre2 ffe_pre3 ffe_pre4 ffe_pre5 ffe_pre6 ffe_pre7
+ ffe_post0 ffe_post1 ffe_post2 ffe_post3 ffe_post4 ffe_post5 ffe_post6 ffe_post7
+ txp txn vb_drv vccd vdd 0 ffe_driver
xpadp txp vccd 0 pad_esd
xpadn txn vccd 0 pad_esd
* the far end at the pads (no channel): 50 ohm to vcc and 180 fF per side
rfp txp vccd 50
cfp txp 0 180f
rfn txn vccd 50
cfn txn 0 180f

* gear integration, as in the carve_mux4 and lane benches; KLU, as in the lane: with
* the extracted driver's coupling capacitors Sparse 1.3's factors fill in (a taps-off
* run took over 13 minutes), KLU ran both runs in 57 CPU s at tt (38 s on the schematic)
.option method=gear
.option klu
.control
set num_threads=1
tran 0.5p 2.85n 0 2p
let vd = v(txp) - v(txn)
meas tran tx when vd=0 fall=1 td=1.95n
let dly = tx - 2.0n
let dlyps = dly * 1e12
echo "delay_ps = $&dlyps"
set dlyset = $&dly
let rh = 0
let wa = 1.855n + dly
let wb = 1.880n + dly
meas tran mrh14 avg vd from=$&wa to=$&wb
let rh = rh + mrh14
let rh = rh / 1
let rl = 0
let wa = 2.455n + dly
let wb = 2.480n + dly
meas tran mrl20 avg vd from=$&wa to=$&wb
let rl = rl + mrl20
let rl = rl / 1
let th = 0
let wa = 2.155n + dly
let wb = 2.180n + dly
meas tran mth17 avg vd from=$&wa to=$&wb
let th = th + mth17
let wa = 2.655n + dly
let wb = 2.680n + dly
meas tran mth22 avg vd from=$&wa to=$&wb
let th = th + mth22
let th = th / 2
let tl = 0
let wa = 2.055n + dly
let wb = 2.080n + dly
meas tran mtl16 avg vd from=$&wa to=$&wb
let tl = tl + mtl16
let wa = 2.755n + dly
let wb = 2.780n + dly
meas tran mtl23 avg vd from=$&wa to=$&wb
let tl = tl + mtl23
let tl = tl / 2
let runpp = (rh - rl) * 1e3
let transpp = (th - tl) * 1e3
let de = 20 * log10(transpp / runpp)
echo "run_mvppd_off = $&runpp"
echo "trans_mvppd_off = $&transpp"
let vbc1 = v(xdrv.lmainp) - v(txn)
let vbc2 = v(xdrv.lmainn) - v(txp)
let vbc3 = v(xdrv.lprep) - v(txp)
let vbc4 = v(xdrv.lpren) - v(txn)
let vbc5 = v(xdrv.lpostp) - v(txp)
let vbc6 = v(xdrv.lpostn) - v(txn)
let vbcmax = -10
meas tran vb1 max vbc1 from=0.5n to=2.85n
if vb1 > vbcmax
let vbcmax = vb1
end
meas tran vb2 max vbc2 from=0.5n to=2.85n
if vb2 > vbcmax
let vbcmax = vb2
end
meas tran vb3 max vbc3 from=0.5n to=2.85n
if vb3 > vbcmax
let vbcmax = vb3
end
meas tran vb4 max vbc4 from=0.5n to=2.85n
if vb4 > vbcmax
let vbcmax = vb4
end
meas tran vb5 max vbc5 from=0.5n to=2.85n
if vb5 > vbcmax
let vbcmax = vb5
end
meas tran vb6 max vbc6 from=0.5n to=2.85n
if vb6 > vbcmax
let vbcmax = vb6
end
meas tran icc avg i(vdrv) from=1.6n to=2.85n
let iccma = icc * 1e3
echo "icc_ma_off = $&iccma"
echo "vbc_max_v_off = $&vbcmax"
echo "swing_mvppd = $&runpp"
echo "deemph_min_db = $&de"
let vddv = v(vdd)[0]
alter @vkpost[dc] = $&vddv
tran 0.5p 2.85n 0 2p
let vd = v(txp) - v(txn)
let dly = $dlyset
let rh = 0
let wa = 1.855n + dly
let wb = 1.880n + dly
meas tran mrh14 avg vd from=$&wa to=$&wb
let rh = rh + mrh14
let rh = rh / 1
let rl = 0
let wa = 2.455n + dly
let wb = 2.480n + dly
meas tran mrl20 avg vd from=$&wa to=$&wb
let rl = rl + mrl20
let rl = rl / 1
let th = 0
let wa = 2.155n + dly
let wb = 2.180n + dly
meas tran mth17 avg vd from=$&wa to=$&wb
let th = th + mth17
let wa = 2.655n + dly
let wb = 2.680n + dly
meas tran mth22 avg vd from=$&wa to=$&wb
let th = th + mth22
let th = th / 2
let tl = 0
let wa = 2.055n + dly
let wb = 2.080n + dly
meas tran mtl16 avg vd from=$&wa to=$&wb
let tl = tl + mtl16
let wa = 2.755n + dly
let wb = 2.780n + dly
meas tran mtl23 avg vd from=$&wa to=$&wb
let tl = tl + mtl23
let tl = tl / 2
let runpp = (rh - rl) * 1e3
let transpp = (th - tl) * 1e3
let de = 20 * log10(transpp / runpp)
echo "run_mvppd_post7 = $&runpp"
echo "trans_mvppd_post7 = $&transpp"
let vbc1 = v(xdrv.lmainp) - v(txn)
let vbc2 = v(xdrv.lmainn) - v(txp)
let vbc3 = v(xdrv.lprep) - v(txp)
let vbc4 = v(xdrv.lpren) - v(txn)
let vbc5 = v(xdrv.lpostp) - v(txp)
let vbc6 = v(xdrv.lpostn) - v(txn)
let vbcmax = -10
meas tran vb1 max vbc1 from=0.5n to=2.85n
if vb1 > vbcmax
let vbcmax = vb1
end
meas tran vb2 max vbc2 from=0.5n to=2.85n
if vb2 > vbcmax
let vbcmax = vb2
end
meas tran vb3 max vbc3 from=0.5n to=2.85n
if vb3 > vbcmax
let vbcmax = vb3
end
meas tran vb4 max vbc4 from=0.5n to=2.85n
if vb4 > vbcmax
let vbcmax = vb4
end
meas tran vb5 max vbc5 from=0.5n to=2.85n
if vb5 > vbcmax
let vbcmax = vb5
end
meas tran vb6 max vbc6 from=0.5n to=2.85n
if vb6 > vbcmax
let vbcmax = vb6
end
meas tran icc avg i(vdrv) from=1.6n to=2.85n
let iccma = icc * 1e3
echo "icc_ma_post7 = $&iccma"
echo "vbc_max_v_post7 = $&vbcmax"
echo "deemph_max_db = $&de"
.endc
.end
