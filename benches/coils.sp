* Kahsep coils bench: Q and coupling of the lumped coil models, whole windings, at 3.5 GHz
*
* Q = Im(Z)/Re(Z) of each whole winding with the other winding open; k from the primary's
* open-circuit and short-circuit inductance, k = sqrt(1 - Lsc/Loc) (the secondary's series
* resistance makes this read about 0.4% under the model's k at Q = 10). Each transformer is
* measured from both sides. Every winding is fed by a 1 A AC current source; floating windings
* get 1 Gohm to ground for a DC path.
.include spice/coils.spice

* coil
Xc c 0 coil l=1.5n
Ic 0 c dc 0 ac 1
* xfmr, open and shorted, fed from the primary
Xa1 a1 0 a1s 0 xfmr lp=1n ls=2.5n
Ia1 0 a1 dc 0 ac 1
Xa2 a2 0 0 0 xfmr lp=1n ls=2.5n
Ia2 0 a2 dc 0 ac 1
* xfmr, fed from the secondary
Xa3 a3p 0 a3 0 xfmr lp=1n ls=2.5n
Ia3 0 a3 dc 0 ac 1
Xa4 0 0 a4 0 xfmr lp=1n ls=2.5n
Ia4 0 a4 dc 0 ac 1
* xfmr_ct, end to end, open and shorted, fed from the primary
Xb1 b1 0 b1c b1s 0 b1sc xfmr_ct lp=1n ls=2.5n
Ib1 0 b1 dc 0 ac 1
Xb2 b2 0 b2c 0 0 b2sc xfmr_ct lp=1n ls=2.5n
Ib2 0 b2 dc 0 ac 1
* xfmr_ct, fed from the secondary
Xb3 b3p 0 b3c b3 0 b3sc xfmr_ct lp=1n ls=2.5n
Ib3 0 b3 dc 0 ac 1
Xb4 0 0 b4c b4 0 b4sc xfmr_ct lp=1n ls=2.5n
Ib4 0 b4 dc 0 ac 1
Rf1 b1c 0 1e9
Rf2 b1sc 0 1e9
Rf3 b2c 0 1e9
Rf4 b2sc 0 1e9
Rf5 b3c 0 1e9
Rf6 b3sc 0 1e9
Rf7 b4c 0 1e9
Rf8 b4sc 0 1e9

.control
ac lin 1 3.5e9 3.5e9
let qc = imag(v(c))/real(v(c))
let qa1 = imag(v(a1))/real(v(a1))
let qa3 = imag(v(a3))/real(v(a3))
let qb1 = imag(v(b1))/real(v(b1))
let qb3 = imag(v(b3))/real(v(b3))
let ka1 = sqrt(1 - imag(v(a2))/imag(v(a1)))
let ka3 = sqrt(1 - imag(v(a4))/imag(v(a3)))
let kb1 = sqrt(1 - imag(v(b2))/imag(v(b1)))
let kb3 = sqrt(1 - imag(v(b4))/imag(v(b3)))
let lb1 = imag(v(b1))/(2*3.141592653589793*3.5e9)
let lb3 = imag(v(b3))/(2*3.141592653589793*3.5e9)
print qc qa1 qa3 qb1 qb3 ka1 ka3 kb1 kb3 lb1 lb3
let q = vector(5)
let q[0] = qc
let q[1] = qa1
let q[2] = qa3
let q[3] = qb1
let q[4] = qb3
let k = vector(4)
let k[0] = ka1
let k[1] = ka3
let k[2] = kb1
let k[3] = kb3
let q_min = minimum(q)
let q_max = maximum(q)
let k_min = minimum(k)
let k_max = maximum(k)
print q_min q_max k_min k_max
.endc
.end
