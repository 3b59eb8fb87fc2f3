trim array: capacitance TOP->S and TOP total at every code, DNL, switch R_on C w
.include build/xschem/trim_array.spice
vdd vdd 0 {vdd}
vtop top 0 dc 0.45 ac 1
vs s 0 dc {0.37*vdd} ac 0
vss vss 0 0
x1 top s vss vdd t5 t4 t3 t2 t1 t0 trim_array

* trim inputs through 1 kohm
vt5 t5s 0 0
rt5 t5s t5 1k
vt4 t4s 0 0
rt4 t4s t4 1k
vt3 t3s 0 0
rt3 t3s t3 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt0 t0s 0 0
rt0 t0s t0 1k

.control
let f = 50e6
let w = 2*pi*f
let hi = @vdd[dc]
let cts = vector(64)
let ctop = vector(64)
let cs = vector(64)
let rcw = vector(64)
let ivr = vector(64)
let ivi = vector(64)
let code = 0
while code < 64
  alter vt5 dc = hi*(floor(code/32) - 2*floor(code/64))
  alter vt4 dc = hi*(floor(code/16) - 2*floor(code/32))
  alter vt3 dc = hi*(floor(code/8) - 2*floor(code/16))
  alter vt2 dc = hi*(floor(code/4) - 2*floor(code/8))
  alter vt1 dc = hi*(floor(code/2) - 2*floor(code/4))
  alter vt0 dc = hi*(floor(code/1) - 2*floor(code/2))

  * drive TOP, S at ac ground; the VSS current of bit k is its code-0 share
  alter vtop ac = 1
  alter vs ac = 0
  ac lin 1 50meg 50meg
  let cts[code] = imag(i(vs))/w
  let ctop[code] = -imag(i(vtop))/w
  let rcw[code] = abs(real(i(vs))/imag(i(vs)))
  let ivr[code] = real(i(vss))
  let ivi[code] = imag(i(vss))
  destroy

  * drive S, TOP at ac ground: the array's load on the summing node
  alter vtop ac = 0
  alter vs ac = 1
  ac lin 1 50meg 50meg
  let cs[code] = -imag(i(vs))/w
  destroy
  let code = code + 1
end

let lsb = (cts[63] - cts[0])/63
let dnl = (cts[1,63] - cts[0,62])/lsb - 1
let ideal = cts[0] + lsb*vector(64)
let inl = (cts - ideal)/lsb
let c32_ff = cts[32]*1e15
let lsb_ff = lsb*1e15
let c0_ff = cts[0]*1e15
let c63_ff = cts[63]*1e15
let dnl_max = maximum(abs(dnl))
let inl_max = maximum(abs(inl))
let dnl_31 = dnl[31]
let dnl_15 = dnl[15]
let dnl_47 = dnl[47]
let ctop_ff = mean(ctop)*1e15
let ctop_spread_ff = (maximum(ctop) - minimum(ctop))*1e15
let cs0_ff = cs[0]*1e15
let cs32_ff = cs[32]*1e15
let cs63_ff = cs[63]*1e15
let rcw_b0 = rcw[1]
let rcw_b1 = rcw[2]
let rcw_b2 = rcw[4]
let rcw_b3 = rcw[8]
let rcw_b4 = rcw[16]
let rcw_b5 = rcw[32]
let rcw_max = maximum(rcw)
let rcwg_b0 = abs((ivr[0] - ivr[1])/(ivi[0] - ivi[1]))
let rcwg_b1 = abs((ivr[0] - ivr[2])/(ivi[0] - ivi[2]))
let rcwg_b2 = abs((ivr[0] - ivr[4])/(ivi[0] - ivi[4]))
let rcwg_b3 = abs((ivr[0] - ivr[8])/(ivi[0] - ivi[8]))
let rcwg_b4 = abs((ivr[0] - ivr[16])/(ivi[0] - ivi[16]))
let rcwg_b5 = abs((ivr[0] - ivr[32])/(ivi[0] - ivi[32]))
echo "c0_ff = $&c0_ff"
echo "c32_ff = $&c32_ff"
echo "c63_ff = $&c63_ff"
echo "lsb_ff = $&lsb_ff"
echo "dnl_max = $&dnl_max"
echo "dnl_31 = $&dnl_31"
echo "dnl_15 = $&dnl_15"
echo "dnl_47 = $&dnl_47"
echo "inl_max = $&inl_max"
echo "ctop_ff = $&ctop_ff"
echo "ctop_spread_ff = $&ctop_spread_ff"
echo "cs0_ff = $&cs0_ff"
echo "cs32_ff = $&cs32_ff"
echo "cs63_ff = $&cs63_ff"
echo "rcw_b0 = $&rcw_b0"
echo "rcw_b1 = $&rcw_b1"
echo "rcw_b2 = $&rcw_b2"
echo "rcw_b3 = $&rcw_b3"
echo "rcw_b4 = $&rcw_b4"
echo "rcw_b5 = $&rcw_b5"
echo "rcw_max = $&rcw_max"
echo "rcwg_b0 = $&rcwg_b0"
echo "rcwg_b1 = $&rcwg_b1"
echo "rcwg_b2 = $&rcwg_b2"
echo "rcwg_b3 = $&rcwg_b3"
echo "rcwg_b4 = $&rcwg_b4"
echo "rcwg_b5 = $&rcwg_b5"
let cts_ff = cts*1e15
let ctop_ff = ctop*1e15
let cs_ff = cs*1e15
print cts_ff ctop_ff cs_ff dnl
.endc
.end
