hustune filter start-up with every OTA output at vdd and vcm and bias arriving late

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 pwl(0 0 1u 0 1.2u 0.45)
ibf ibf 0 pwl(0 0 1u 0 1.2u 10u)
vsel sel 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}

* SOURCE
rfsp vcm finp 100
rfsn vcm finn 100
xrftp vcm ftp 0 rsil w=0.5u l=1967u
xrftn vcm ftn 0 rsil w=0.5u l=1967u
xfilt finp finn ftp ftn sel foutp foutn b0 b1 b2 b3 b4 vcm ibf vdd 0 hustune_filter

* NEXT STAGES
cadcp foutp 0 0.5p   ; ADC
cadcn foutn 0 0.5p
icmp ibc 0 pwl(0 0 1u 0 1.2u 10u)
rpol pol 0 10k
xcsq foutp foutn pol sqout ibc vdd 0 hustune_comp
cwsq sqout 0 5f

.options method=gear reltol=1e-3
* reltol stays at the default 1e-3. At 1e-4 Newton could not settle the kit's rsil model in its
* zero-current resistors at the slow corner, and ngspice fell back to a transient operating point.
.ic v(xfilt.o1p)={vdd} v(xfilt.o1n)={vdd} v(xfilt.o2p)={vdd} v(xfilt.o2n)={vdd} v(foutp)={vdd} v(foutn)={vdd}
.save v(xfilt.o1p) v(xfilt.o1n) v(xfilt.o2p) v(xfilt.o2n) v(foutp) v(foutn) v(vcm)

.control
set num_threads=1
tran 1n 4u
let last = length(time) - 1
let cm1 = (v(xfilt.o1p)[last] + v(xfilt.o1n)[last])/2 - v(vcm)[last]
let cm2 = (v(xfilt.o2p)[last] + v(xfilt.o2n)[last])/2 - v(vcm)[last]
let cm3 = (v(foutp)[last] + v(foutn)[last])/2 - v(vcm)[last]
let err = 1e3*abs(cm1)
if 1e3*abs(cm2) > err
  let err = 1e3*abs(cm2)
end
if 1e3*abs(cm3) > err
  let err = 1e3*abs(cm3)
end
let ok = 0
if err < 50
  let ok = 1
end
echo "cm_error_mv = $&err"
echo "recovered = $&ok"
.endc
.end
