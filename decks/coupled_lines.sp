coupled rc lines with held neighbours against the miller-factor model

.param r=1k cg=10f
.param drive=1 ccratio=1 k=1
.param rd={drive*r} cc={ccratio*cg}
.param cdec={cg + 2*k*cc}
.param tr=0.1p

* one pi section, three lines
.subckt trio1 a1 v1 b1 a2 v2 b2 rs=1 cs=1 ccs=1
ra a1 a2 {rs}
rv v1 v2 {rs}
rb b1 b2 {rs}
ca1 a1 0 {cs/2}
cv1 v1 0 {cs/2}
cb1 b1 0 {cs/2}
ca2 a2 0 {cs/2}
cv2 v2 0 {cs/2}
cb2 b2 0 {cs/2}
cav1 a1 v1 {ccs/2}
cvb1 v1 b1 {ccs/2}
cav2 a2 v2 {ccs/2}
cvb2 v2 b2 {ccs/2}
.ends

.subckt trio4 a1 v1 b1 a2 v2 b2 rs=1 cs=1 ccs=1
x1 a1 v1 b1 a_1 v_1 b_1 trio1 rs={rs} cs={cs} ccs={ccs}
x2 a_1 v_1 b_1 a_2 v_2 b_2 trio1 rs={rs} cs={cs} ccs={ccs}
x3 a_2 v_2 b_2 a_3 v_3 b_3 trio1 rs={rs} cs={cs} ccs={ccs}
x4 a_3 v_3 b_3 a2 v2 b2 trio1 rs={rs} cs={cs} ccs={ccs}
.ends

.subckt trio16 a1 v1 b1 a2 v2 b2 rs=1 cs=1 ccs=1
x1 a1 v1 b1 a_1 v_1 b_1 trio4 rs={rs} cs={cs} ccs={ccs}
x2 a_1 v_1 b_1 a_2 v_2 b_2 trio4 rs={rs} cs={cs} ccs={ccs}
x3 a_2 v_2 b_2 a_3 v_3 b_3 trio4 rs={rs} cs={cs} ccs={ccs}
x4 a_3 v_3 b_3 a2 v2 b2 trio4 rs={rs} cs={cs} ccs={ccs}
.ends

.subckt trio64 a1 v1 b1 a2 v2 b2 rs=1 cs=1 ccs=1
x1 a1 v1 b1 a_1 v_1 b_1 trio16 rs={rs} cs={cs} ccs={ccs}
x2 a_1 v_1 b_1 a_2 v_2 b_2 trio16 rs={rs} cs={cs} ccs={ccs}
x3 a_2 v_2 b_2 a_3 v_3 b_3 trio16 rs={rs} cs={cs} ccs={ccs}
x4 a_3 v_3 b_3 a2 v2 b2 trio16 rs={rs} cs={cs} ccs={ccs}
.ends

* one pi section, single line
.subckt line1 v1 v2 rs=1 cs=1
rv v1 v2 {rs}
cv1 v1 0 {cs/2}
cv2 v2 0 {cs/2}
.ends

.subckt line4 v1 v2 rs=1 cs=1
x1 v1 v_1 line1 rs={rs} cs={cs}
x2 v_1 v_2 line1 rs={rs} cs={cs}
x3 v_2 v_3 line1 rs={rs} cs={cs}
x4 v_3 v2 line1 rs={rs} cs={cs}
.ends

.subckt line16 v1 v2 rs=1 cs=1
x1 v1 v_1 line4 rs={rs} cs={cs}
x2 v_1 v_2 line4 rs={rs} cs={cs}
x3 v_2 v_3 line4 rs={rs} cs={cs}
x4 v_3 v2 line4 rs={rs} cs={cs}
.ends

.subckt line64 v1 v2 rs=1 cs=1
x1 v1 v_1 line16 rs={rs} cs={cs}
x2 v_1 v_2 line16 rs={rs} cs={cs}
x3 v_2 v_3 line16 rs={rs} cs={cs}
x4 v_3 v2 line16 rs={rs} cs={cs}
.ends

* sources
* neighbours swing by 1-k, so k=0 switches with the victim, 1 holds and 2 switches against it
vvictim in 0 pwl(0 0 {tr} 1)
vneighbour nb 0 pwl(0 0 {tr} {1-k})

* direct coupled runs
rda16 nb a16 {rd}
rdv16 in v16 {rd}
rdb16 nb b16 {rd}
xc16 a16 v16 b16 a16_far v16_far b16_far trio16 rs={r/16} cs={cg/16} ccs={cc/16}

rda64 nb a64 {rd}
rdv64 in v64 {rd}
rdb64 nb b64 {rd}
xc64 a64 v64 b64 a64_far v64_far b64_far trio64 rs={r/64} cs={cg/64} ccs={cc/64}

* decoupled model
rdd16 in d16 {rd}
xd16 d16 d16_far line16 rs={r/16} cs={cdec/16}

rdd64 in d64 {rd}
xd64 d64 d64_far line64 rs={r/64} cs={cdec/64}

.control
set noaskquit

* keep rc equal to r*cg on the .param line
let rc = 1k*10f

* case list
setplot const
compose drives values 0.01 0.01 0.01 0.01 1 1 1 1 10 10 10 10 100
compose ccratios values 1 1 1 0.2 1 1 1 0.2 1 1 1 0.2 1
compose factors values 0 1 2 1 0 1 2 1 0 1 2 1 1

echo "drive ccratio k | coupled16 decoupled16 gap16% | coupled64 decoupled64 gap64%"
let i = 0
while i < length(drives)
  * every tran opens a new current plot, so the loop vectors are read back from const
  setplot const
  let drive = drives[i]
  let ccratio = ccratios[i]
  let k = factors[i]
  alterparam drive=$&drive
  alterparam ccratio=$&ccratio
  alterparam k=$&k
  reset

  let tstop = 3*(drive + 0.4)*(1 + 4*ccratio)*rc
  let tstep = tstop/5000
  tran $&tstep $&tstop 0 $&tstep

  meas tran coupled16 trig v(in) val=0.5 rise=1 targ v(v16_far) val=0.5 rise=1
  meas tran decoupled16 trig v(in) val=0.5 rise=1 targ v(d16_far) val=0.5 rise=1
  meas tran coupled64 trig v(in) val=0.5 rise=1 targ v(v64_far) val=0.5 rise=1
  meas tran decoupled64 trig v(in) val=0.5 rise=1 targ v(d64_far) val=0.5 rise=1

  let c16 = floor(coupled16/rc*1000 + 0.5)/1000
  let d16 = floor(decoupled16/rc*1000 + 0.5)/1000
  let g16 = floor((decoupled16/coupled16 - 1)*1000 + 0.5)/10
  let c64 = floor(coupled64/rc*1000 + 0.5)/1000
  let d64 = floor(decoupled64/rc*1000 + 0.5)/1000
  let g64 = floor((decoupled64/coupled64 - 1)*1000 + 0.5)/10
  echo "$&drive $&ccratio $&k | $&c16 $&d16 $&g16 | $&c64 $&d64 $&g64"
  destroy
  setplot const
  let i = i + 1
end
.endc

.end
