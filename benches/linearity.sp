hustune filter HD3 for a 1 MHz tone of 400 mV peak-to-peak differential, codes 0, 16 and 31

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.45
ibf ibf 0 10u
vsel sel 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* SOURCE
vfp fsp 0 sin(0.45 0.1 1meg)
vfn fsn 0 sin(0.45 -0.1 1meg)
rfsp fsp finp 100
rfsn fsn finn 100
xrftp vcm ftp 0 rsil w=0.5u l=1967u
xrftn vcm ftn 0 rsil w=0.5u l=1967u
xfilt finp finn ftp ftn sel foutp foutn b0 b1 b2 b3 b4 vcm ibf vdd 0 hustune_filter

* NEXT STAGES
cadcp foutp 0 0.5p   ; ADC
cadcn foutn 0 0.5p
icmp ibc 0 10u
rpol pol 0 10k
xcsq foutp foutn pol sqout ibc vdd 0 hustune_comp
cwsq sqout 0 5f

.options method=gear reltol=1e-3
* reltol stays at the default 1e-3. At 1e-4 Newton could not settle the kit's rsil model in its
* zero-current resistors at the slow corner, and ngspice fell back to a transient operating point.
* Nodesets at vcm, the filter's own DC level
.nodeset v(xfilt.o1p)=0.45 v(xfilt.o1n)=0.45 v(xfilt.o2p)=0.45 v(xfilt.o2n)=0.45 v(foutp)=0.45 v(foutn)=0.45 v(xfilt.a1p)=0.45 v(xfilt.a1n)=0.45 v(xfilt.a2p)=0.45 v(xfilt.a2n)=0.45 v(xfilt.a3p)=0.45 v(xfilt.a3n)=0.45
.csparam vddc = {vdd}
.save v(foutp) v(foutn)

.control
set num_threads=1
let worst = -1000
let failures = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let vb = vddc
foreach code 0 16 31
  let bit0 = {$code} % 2
  let bit1 = floor({$code}/2) % 2
  let bit2 = floor({$code}/4) % 2
  let bit3 = floor({$code}/8) % 2
  let bit4 = floor({$code}/16) % 2
  alter vb0 dc = $&bit0 * $&vb
  alter vb1 dc = $&bit1 * $&vb
  alter vb2 dc = $&bit2 * $&vb
  alter vb3 dc = $&bit3 * $&vb
  alter vb4 dc = $&bit4 * $&vb

  * one period to settle from the operating point, two to analyse: HD3 came out within 0.001 dB
  * of two and four periods' at the three corners (scratch runs of this deck) in 58 % of the time
  tran 0.5n 3u 1u 0.5n
  let vd = v(foutp) - v(foutn)
  linearize vd
  let n = length(vd) - 1
  let t = time[0,n-1]
  let v = vd[0,n-1]
  let w = 2*pi*1e6*(t - t[0])
  let a1 = mean(v*cos(w))
  let b1 = mean(v*sin(w))
  let a3 = mean(v*cos(3*w))
  let b3 = mean(v*sin(3*w))
  let h1 = sqrt(a1*a1 + b1*b1)
  let h3 = sqrt(a3*a3 + b3*b3)
  if h1 < 0.01
    let failures = failures + 1
  else
    let hd3 = 20*log10(h3/h1)
    if hd3 > worst
      let worst = hd3
    end
  end
end
if failures > 0
  let worst = 1000
end
echo "hd3_dbc = $&worst"
.endc
.end
