addqfe tpcharge: charge through Cinj against code, both polarities, into the preamplifier

.include ../spice/addqfe_core.spice
.include fixture.spice

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {vdd}
* the injector into the drawn core; the shaper's input is stood in for by its 2 pF
xcore in sum vg_fb vin_ref ib_pre ib_fb vdd 0 addqfe_core
xtpgen in code5 code4 code3 code2 code1 code0 pol pre fire sel ib_cal vdd 0 addqfe_tpgen
ipre vdd ib_pre {ipre}
ifb vdd ib_fb {ifb}
ical vdd ib_cal {ical}
cdet in 0 10p
csum sum 0 2p

* tester pins through 1 kOhm; one code a transient, holes then electrons, because each branch
* relaxes for about 100 us after its step
* pre and fire keep the sequencer's timing (sel, pre one cycle later, fire 3 us after pre), because
* C_code settles through the tap tree; the hold is cut to 75 ns since the charge is read 70 ns after
* the step and the release moves nothing
* the step is capped at 20 ns, which only sets the points of the quiet precharge
vc5 c5 0 {vdd*b5}
vc4 c4 0 {vdd*b4}
vc3 c3 0 {vdd*b3}
vc2 c2 0 {vdd*b2}
vc1 c1 0 {vdd*b1}
vc0 c0 0 {vdd*b0}
vpol p0 0 pwl(0 0 3300n 0 3301n {vdd})
vsel s0 0 pwl(0 0 100n 0 101n {vdd} 3200n {vdd} 3201n 0 3400n 0 3401n {vdd})
vpre r0 0 pwl(0 0 125n 0 126n {vdd} 3200n {vdd} 3201n 0 3425n 0 3426n {vdd})
vfire f0 0 pwl(0 0 3125n 0 3126n {vdd} 3200n {vdd} 3201n 0 6425n 0 6426n {vdd})
r5 c5 code5 1k
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
rpol p0 pol 1k
rsel s0 sel 1k
rpre r0 pre 1k
rfire f0 fire 1k

.options method=gear reltol=1e-4


.control
* charge from the step across Cinj, which is linear, so the result does not hang on the time step
echo "* polarity code charge" > tpcharge.txt
foreach code 0 1 8 16 31 32 48 63
  let bits = $code
  let b5 = floor(bits / 32)
  let b4 = floor(bits / 16) - 2 * b5
  let b3 = floor(bits / 8) - 2 * floor(bits / 16)
  let b2 = floor(bits / 4) - 2 * floor(bits / 8)
  let b1 = floor(bits / 2) - 2 * floor(bits / 4)
  let b0 = bits - 2 * floor(bits / 2)
  alterparam b5 = $&b5
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  save v(in) v(xtpgen.plate_h) v(xtpgen.plate_e)
  tran 1n 6530n 0 20n
  let cinj = @c.xtpgen.xcinjh.c1[capacitance]
  let across = v(xtpgen.plate_h) - v(in)
  meas tran holes_before find across at=3120n
  meas tran holes_after find across at=3195n
  let charge = cinj * (holes_after - holes_before)
  echo "0 $code $&charge" >> tpcharge.txt
  let cinj = @c.xtpgen.xcinje.c1[capacitance]
  let across = v(xtpgen.plate_e) - v(in)
  meas tran electrons_before find across at=6420n
  meas tran electrons_after find across at=6495n
  let charge = cinj * (electrons_after - electrons_before)
  echo "1 $code $&charge" >> tpcharge.txt
  unlet holes_before holes_after electrons_before electrons_after
end
.endc
.end
