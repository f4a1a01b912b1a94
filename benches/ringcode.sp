* ring frequency against code, ring and tail bias on transistors

.param code=25

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
* Clamped at the start, released at 1 ns with a 0.5 ns kick on stage 0.
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xen en en_b vdd vss benchinv
vkick kick_b 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd})
xkick kick_b kick vdd vss benchinv

* CODE BITS
vbit0 c0_b 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vbit1 c1_b 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vbit2 c2_b 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vbit3 c3_b 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vbit4 c4_b 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vbit5 c5_b 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
xbit0 c0_b c0 vdd vss benchinv
xbit1 c1_b c1 vdd vss benchinv
xbit2 c2_b c2 vdd vss benchinv
xbit3 c3_b c3 vdd vss benchinv
xbit4 c4_b c4 vdd vss benchinv
xbit5 c5_b c5 vdd vss benchinv
* A copy of the code as a voltage, so the control block can read it.
vcode code_value 0 {code}

* TAIL BIAS AND RING
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1 ring
.include spice/tailbias.spice
.include spice/ring.spice

* TAP LOADS
* Each tap drives one level shifter input, a 1.8 V device of about 2 fF.
.subckt shifterload in vss
xgate vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire in vss 4f
.ends
xload_p0 p0 vss shifterload
xload_p1 p1 vss shifterload
xload_p2 p2 vss shifterload
xload_p3 p3 vss shifterload
xload_p4 p4 vss shifterload
xload_p5 p5 vss shifterload
xload_n0 n0 vss shifterload
xload_n1 n1 vss shifterload
xload_n2 n2 vss shifterload
xload_n3 n3 vss shifterload
xload_n4 n4 vss shifterload
xload_n5 n5 vss shifterload
cclk ring_clk vss 4f
ctap1 tap1 vss 4f

.control
set num_threads=1
save p0 vdd code_value

* CODE SEQUENCE
* The given code, 0 and 63 come first. The next codes walk from an interpolated guess
* until two neighbours bracket 250 MHz.
let target = 250
let first_code = 0
let freq = vector(64)*0
let pass = 0
let next = 0
let finished = 0
let bracketed = 0
let failed = 0
while finished = 0
  if pass = 1
    let next = 0
  end
  if pass = 2
    let next = 63
  end

  * SIMULATE ONE CODE
  if pass = 0
    tran 5p 75n
    let first_code = v(code_value)[0]
    let next = first_code
  end
  if freq[next] = 0
    if pass > 0
      alterparam code=$&next
      reset
      tran 5p 75n
    end
    let half = v(vdd)[0]/2
    let first = 0
    let last = 0
    meas tran first when v(p0)=half rise=1 td=35n
    meas tran last when v(p0)=half rise=5 td=35n
    if last > first
      let freq[next] = 4e-6/(last - first)
    else
      let freq[next] = -1
      let failed = failed + 1
    end
    let value = freq[next]
    echo "code $&next freq $&value MHz"
  end

  * CHOOSE THE NEXT CODE
  if pass = 2
    if freq[0] > target
      let finished = 1
    end
    if freq[63] < target
      let finished = 1
    end
    if finished = 0
      let low = 0
      let high = 63
      if freq[first_code] > 0
        if freq[first_code] > target
          let high = first_code
        else
          let low = first_code
        end
      end
      let guess = low + (high - low)*(target - freq[low])/(freq[high] - freq[low])
      let next = floor(guess)
    end
  end
  if pass > 2
    if freq[next] > target
      let next = next - 1
    else
      if freq[next + 1] > target
        let finished = 1
        let bracketed = 1
      else
        let next = next + 1
      end
    end
  end
  if failed > 0
    let finished = 1
  end
  if pass > 20
    let finished = 1
  end
  let pass = pass + 1
end

* FIGURES
if failed = 0
  let f_given = freq[first_code]
  let f_low = freq[0]
  let f_high = freq[63]
  echo "f_code_mhz = $&f_given"
  echo "f_code0_mhz = $&f_low"
  echo "f_code63_mhz = $&f_high"
  if bracketed = 1
    let step = 100*(freq[next + 1]/freq[next] - 1)
    let f_near = freq[next]
    echo "near_code = $&next"
    echo "f_near_mhz = $&f_near"
    echo "step_pct = $&step"
  else
    echo "250 MHz lies outside the code range"
  end
else
  echo "ring stopped at some code"
end
.endc
.end
