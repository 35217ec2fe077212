Differentiator half AC
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/diff.sp

* bias and rails at code 8
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
vdd vdd 0 {vdd}
vigm igm 0 0
viout iout 0 0

* D1 of biquad_lo fed by a unit copy, output into the next X pair
iin 0 xin dc 0 ac 1
XDRV vl 0 vgp xin xin bdpair n=3
XSRC vl 0 vgp xin xs bdpair n=3
vin xs x 0
XD vl 0 vgp x y diff nx=3 ny=3 side=16.26
XOUT vl 0 vgp y o bdpair n=3
vout o ol 0
XLOAD vl 0 vgp ol ol bdpair n=3

.control
set num_threads=1
op

* collect the node conductances from the operating point
let gxn = @m.xd.xx.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xd.xx.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]
let gxp = @m.xd.xx.xmp.msky130_fd_pr__pfet_01v8[gmbs] + @m.xd.xx.xmp.msky130_fd_pr__pfet_01v8[gds]
let gxs = @m.xsrc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsrc.xmp.msky130_fd_pr__pfet_01v8[gds]
let gx = gxn + gxp + gxs
let gy = @m.xd.xy.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xd.xy.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xd.xy.xmp.msky130_fd_pr__pfet_01v8[gmbs] + @m.xd.xy.xmp.msky130_fd_pr__pfet_01v8[gds]
let go = @m.xout.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xout.xmp.msky130_fd_pr__pfet_01v8[gmbs]
let cmim = 4*2e-15*(16.26+0.15)*(16.26+0.15)
let ratio = go/gy
let p_formula = gx*gy/(cmim*(gx+gy))/(2*pi)
let p_old = gy/cmim/(2*pi)
let hf_formula = ratio*gy/(gx+gy)
let alpha_formula = ratio*cmim/gx
let pf = p_formula/1e6
let po = p_old/1e6
let hb = alpha_formula/1e-9
echo "pole_formula_mhz = $&pf"
echo "pole_single_node_mhz = $&po"
echo "hf_gain_formula = $&hf_formula"
echo "alpha_formula_ns = $&hb"

* measure the transfer of the output current over the input current
ac dec 100 1e4 1e9
let h = i(vout)/i(vin)
let hm = mag(h)
let hp = 180/pi*cph(h)
meas ac h1 find hm at=1e5
let alpha = h1/(2*pi*1e5)
meas ac p_meas when hp=-135
meas ac hf_meas max hm from=1e6 to=1e9

let pm = p_meas/1e6
let ha = alpha/1e-9
echo "pole_mhz = $&pm"
echo "hf_gain = $&hf_meas"
echo "alpha_ns = $&ha"
.endc
.end
