* Kadwell unit array alone: the 15 cell currents, cascode drains at the calibration node voltage

* cascode drains at 0.55 V, where the sense resistors hold cal_a while a cell
* is trimmed; the s nodes are left to the array (trim DACs off)
.param vcal = 0.55
* bias: a replica of 32 source units and their cascode carrying 32 LSB, as in
* the bias generator, and a small lvt diode for the cascode gates
.param iref = '32 * 62.5u / 64'
.param icas = 12u

vsup vdd 0 {vdd}
xmpr x vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=32 m=32
xmcr vbp vbc x vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=8 m=8
iref vbp 0 {iref}
xmpc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 mult=1 m=1
icas vbc 0 {icas}

xdut vdd vbp vbc s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 unit_array

vd0 d0 0 {vcal}
vd1 d1 0 {vcal}
vd2 d2 0 {vcal}
vd3 d3 0 {vcal}
vd4 d4 0 {vcal}
vd5 d5 0 {vcal}
vd6 d6 0 {vcal}
vd7 d7 0 {vcal}
vd8 d8 0 {vcal}
vd9 d9 0 {vcal}
vd10 d10 0 {vcal}
vd11 d11 0 {vcal}
vd12 d12 0 {vcal}
vd13 d13 0 {vcal}
vd14 d14 0 {vcal}

.control
set num_threads=1
op
* one LSB of the design: a cell of 64 LSB carries 62.5 uA
let lsb = 62.5u / 64
let mean = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mean = mean + i(vd$k) / 15
end
let spread = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let dev = (i(vd$k) - mean) / lsb
  echo "cell$k = $&dev"
  if abs(dev) > spread
    let spread = abs(dev)
  end
end
let mean_lsb = mean / lsb
let src_vds = v(vdd) - v(s0)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
echo "mean_lsb = $&mean_lsb"
echo "cell_spread_lsb = $&spread"
echo "source_vds = $&src_vds"
echo "vbp = $&vbp_v"
echo "vbc = $&vbc_v"
.endc
.end
