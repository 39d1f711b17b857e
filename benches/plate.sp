* Hall plate bench model
* Four arms of 7.5 kOhm join the contacts in a ring (C1 C2 C3 C4), so every opposite pair
* reads 7.5 kOhm. Each arm is two resistors around a current-controlled emf that follows the
* current of the next arm along the ring, which gives V(C2,C4) = S_V B V(C1,C3) for current
* from C1 to C3 and V(C3,C1) = S_V B V(C2,C4) for current from C2 to C4.
* B is the field in tesla (1 V = 1 T). OFS sets the imbalance: +1 V gives +4.36 mV of offset
* at 200 uA in both orientations, -1 V gives -4.36 mV, and it may change during a run.
* VH is the open-circuit Hall voltage of the present bias current, for the benches to measure gain against.
* Over temperature the arms follow the n-well's tc1 and tc2 about 27 C, scaled by the corner's
* sheet resistance against 1,700 Ohm per square, and the current-related sensitivity changes by
* alpha per kelvin. The defaults leave a plate of 7.5 kOhm that temperature does not move.
.subckt alfos_plate C1 C2 C3 C4 B OFS VH nwell=1700 tc1=0 tc2=0 alpha=0
.param rarm = {7.5k*nwell/1700}
.param sv = 0.082
.param kh = {sv*7.5k}
.param xofs = {4.36m/(200u*7.5k)}     $ offset over bias voltage

* ARM C1-C2
r12a C1 n12a {rarm/2} tc1={tc1} tc2={tc2}
v12 n12a n12b 0
b12 n12c n12b v = {kh}*(1 + {alpha}*(temper - 27))*v(B)*i(v23)
r12b n12c C2 {rarm/2} tc1={tc1} tc2={tc2}

* ARM C2-C3
r23a C2 n23a {rarm/2} tc1={tc1} tc2={tc2}
v23 n23a n23b 0
b23 n23c n23b v = {kh}*(1 + {alpha}*(temper - 27))*v(B)*i(v34)
* I R dr / (4 R + dr) is the offset, so dr = 4 R x / (1 - x) gives it exactly for either sign
r23b n23c C3 r = '({rarm/2} + {4*rarm*xofs}*v(OFS)/(1 - {xofs}*v(OFS)))*(1 + {tc1}*(temper - 27) + {tc2}*(temper - 27)^2)'

* ARM C3-C4
r34a C3 n34a {rarm/2} tc1={tc1} tc2={tc2}
v34 n34a n34b 0
b34 n34c n34b v = {kh}*(1 + {alpha}*(temper - 27))*v(B)*i(v41)
r34b n34c C4 {rarm/2} tc1={tc1} tc2={tc2}

* ARM C4-C1
r41a C4 n41a {rarm/2} tc1={tc1} tc2={tc2}
v41 n41a n41b 0
b41 n41c n41b v = {kh}*(1 + {alpha}*(temper - 27))*v(B)*i(v12)
r41b n41c C1 {rarm/2} tc1={tc1} tc2={tc2}
* HALL REFERENCE
* Half the sum of the contact currents is the bias current in either orientation.
bvh VH 0 v = {kh}*(1 + {alpha}*(temper - 27))*v(B)*0.5*(abs(i(v12) - i(v41)) + abs(i(v23) - i(v12)) + abs(i(v34) - i(v23)) + abs(i(v41) - i(v34)))
.ends alfos_plate
