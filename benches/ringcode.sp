* ring frequency against code, ring and tail bias on transistors

.param code=25
* With search=0 the bench runs the given code only.
.param search=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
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
vsearch search_value 0 {search}

* TAIL BIAS AND RING
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1 ring
.include spice/tailbias.spice
.include spice/ring.spice

* RING NODE WIRING
* The budgeted wiring of a ring node: 3 fF to the supplies and 0.3 fF between the two
* taps of one stage, which switch against each other. The drawn core carries about
* 12 fF per node, so this ring is lighter than the extracted one.
cwire_p0 p0 vss 3f
cwire_n0 n0 vss 3f
cpair0 p0 n0 0.3f
cwire_p1 p1 vss 3f
cwire_n1 n1 vss 3f
cpair1 p1 n1 0.3f
cwire_p2 p2 vss 3f
cwire_n2 n2 vss 3f
cpair2 p2 n2 0.3f
cwire_p3 p3 vss 3f
cwire_n3 n3 vss 3f
cpair3 p3 n3 0.3f
cwire_p4 p4 vss 3f
cwire_n4 n4 vss 3f
cpair4 p4 n4 0.3f
cwire_p5 p5 vss 3f
cwire_n5 n5 vss 3f
cpair5 p5 n5 0.3f

* BUFFERED TAPS
* Each buffer output runs to its own shifter, as in phasegen. The inverters on the
* same outputs sit inside the ring.
xshift0 vdd vddh vss bp0 bn0 shift_p0 shift_n0 lvlshift
xshift1 vdd vddh vss bp1 bn1 shift_p1 shift_n1 lvlshift
xshift2 vdd vddh vss bp2 bn2 shift_p2 shift_n2 lvlshift
xshift3 vdd vddh vss bp3 bn3 shift_p3 shift_n3 lvlshift
xshift4 vdd vddh vss bp4 bn4 shift_p4 shift_n4 lvlshift
xshift5 vdd vddh vss bp5 bn5 shift_p5 shift_n5 lvlshift
cbuf_p0 bp0 vss 4f
cbuf_n0 bn0 vss 4f
cbuf_p1 bp1 vss 4f
cbuf_n1 bn1 vss 4f
cbuf_p2 bp2 vss 4f
cbuf_n2 bn2 vss 4f
cbuf_p3 bp3 vss 4f
cbuf_n3 bn3 vss 4f
cbuf_p4 bp4 vss 4f
cbuf_n4 bn4 vss 4f
cbuf_p5 bp5 vss 4f
cbuf_n5 bn5 vss 4f
cload_p0 shift_p0 vss 5.5f
cload_n0 shift_n0 vss 5.5f
cload_p1 shift_p1 vss 5.5f
cload_n1 shift_n1 vss 5.5f
cload_p2 shift_p2 vss 5.5f
cload_n2 shift_n2 vss 5.5f
cload_p3 shift_p3 vss 5.5f
cload_n3 shift_n3 vss 5.5f
cload_p4 shift_p4 vss 5.5f
cload_n4 shift_n4 vss 5.5f
cload_p5 shift_p5 vss 5.5f
cload_n5 shift_n5 vss 5.5f
cclk ring_clk vss 4f
ctap1 tap1 vss 4f

.control
set num_threads=1
save p0 vdd code_value search_value i(vvdd)

* CODE SEQUENCE
* The given code, 0, 63 and 62 come first. The next codes walk from an interpolated
* guess until two neighbours bracket 250 MHz, then outwards until both ends of the
* band where a search can end (243 to 257 MHz) are passed.
let target = 250
let band_low = 243
let band_high = 257
let first_code = 0
let searching = vector(1)*0 + 1
let power_mw = vector(1)*0
let near = 0
let freq = vector(64)*0
let pass = 0
let next = 0
let finished = 0
let bracketed = 0
let failed = 0
let phase = 0
let low = 0
let high = 63
while finished = 0
  if pass = 1
    let next = 0
  end
  if pass = 2
    let next = 63
  end
  if pass = 3
    let next = 62
  end

  * SIMULATE ONE CODE
  if pass = 0
    tran 20p 75n
    let first_code = v(code_value)[0]
    let searching[0] = v(search_value)[0]
    * Supply power of ring, tap buffers, tail bias and the shifters' 1.8 V side
    let supply_power = -v(vdd)*i(vvdd)
    let power = 0
    meas tran power avg supply_power from=45n to=75n
    let power_mw[0] = power*1e3
    let next = first_code
  end
  if freq[next] = 0
    if pass > 0
      alterparam code=$&next
      reset
      tran 20p 75n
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
  if searching = 0
    let finished = 1
  end
  if pass = 3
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
  if pass > 3
    if phase = 0
      if freq[next] > target
        let next = next - 1
      else
        if freq[next + 1] > target
          let bracketed = 1
          let near = next
          let low = next
          let high = next + 1
          let phase = 1
        else
          let next = next + 1
        end
      end
    end
    if phase = 2
      if (high < 63) and (freq[high] <= band_high)
        let high = high + 1
        let next = high
      else
        let finished = 1
      end
    end
    if phase = 1
      if (low > 0) and (freq[low] >= band_low)
        let low = low - 1
        let next = low
      else
        let phase = 2
        if (high < 63) and (freq[high] <= band_high)
          let high = high + 1
          let next = high
        else
          let finished = 1
        end
      end
    end
  end
  if failed > 0
    let finished = 1
  end
  if pass > 40
    let finished = 1
  end
  let pass = pass + 1
end

* FIGURES
echo "power_mw = $&power_mw"
if searching = 0
  let f_given = freq[first_code]
  echo "f_code_mhz = $&f_given"
end
if searching = 1
  * The band's largest step covers every pair of neighbours of which one lies in the band.
  if failed = 0
    let f_given = freq[first_code]
    let f_low = freq[0]
    let f_high = freq[63]
    let top_step = 100*(freq[63]/freq[62] - 1)
    echo "f_code_mhz = $&f_given"
    echo "f_code0_mhz = $&f_low"
    echo "f_code63_mhz = $&f_high"
    echo "top_step_pct = $&top_step"
    if bracketed = 1
      let step = 100*(freq[near + 1]/freq[near] - 1)
      let f_near = freq[near]
      let nearest = near
      if abs(freq[near + 1] - target) < abs(freq[near] - target)
        let nearest = near + 1
      end
      let band_step = 0
      let index = low
      while index < high
        let this_step = 100*(freq[index + 1]/freq[index] - 1)
        if this_step > band_step
          let band_step = this_step
        end
        let index = index + 1
      end
      echo "near_code = $&near"
      echo "nearest_code = $&nearest"
      echo "f_near_mhz = $&f_near"
      echo "step_pct = $&step"
      echo "band_step_pct = $&band_step"
      echo "band from code $&low to $&high"
    else
      echo "250 MHz lies outside the code range"
    end
  else
    echo "ring stopped at some code"
  end
end
.endc
.end
