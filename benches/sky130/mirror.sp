* mirror.sp  SKY130 mirror ratio error, outputs held at the reference drain
* ----------------------------------------------------------------------------
* Each test cell takes a 10 uA reference. Every output is held at its own
* reference's drain voltage by a follower source, and its current is read
* through a 0 V source in series.
* ----------------------------------------------------------------------------

.param iref = 10u
Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* NMOS mirrors, 1:4:4
* ----------------------------------------------------------------------------

Xna ra oa1 oa2 0 mirror_n_w2_f2
Ia  vdd ra {iref}
Ea1 ha1 0 ra 0 1
Va1 ha1 oa1 0
Ea2 ha2 0 ra 0 1
Va2 ha2 oa2 0

Xnb rb ob1 ob2 0 mirror_n_w1_f1
Ib  vdd rb {iref}
Eb1 hb1 0 rb 0 1
Vb1 hb1 ob1 0
Eb2 hb2 0 rb 0 1
Vb2 hb2 ob2 0

Xnc rc oc1 oc2 0 mirror_n_w4_f3
Ic  vdd rc {iref}
Ec1 hc1 0 rc 0 1
Vc1 hc1 oc1 0
Ec2 hc2 0 rc 0 1
Vc2 hc2 oc2 0

* ----------------------------------------------------------------------------
* Minimum-size mirrors, 1:2
* ----------------------------------------------------------------------------

Xng rg og1 0 mirror_n_min
Ig  vdd rg {iref}
Eg1 hg1 0 rg 0 1
Vg1 hg1 og1 0

Xph rh oh1 vdd mirror_p_min
Ih  rh 0 {iref}
Eh1 hh1 0 rh 0 1
Vh1 oh1 hh1 0

* ----------------------------------------------------------------------------
* Mirrors of odd grid sizes, 1:3 and 2:3
* ----------------------------------------------------------------------------

Xni ri oi1 0 mirror_n_odd
Ii  vdd ri {iref}
Ei1 hi1 0 ri 0 1
Vi1 hi1 oi1 0

Xpj rj oj1 vdd mirror_p_odd
Ij  rj 0 {iref}
Ej1 hj1 0 rj 0 1
Vj1 oj1 hj1 0

* ----------------------------------------------------------------------------
* PMOS mirrors, 1:2:2
* ----------------------------------------------------------------------------

Xpd rd od1 od2 vdd mirror_p_w2_f2
Id  rd 0 {iref}
Ed1 hd1 0 rd 0 1
Vd1 od1 hd1 0
Ed2 hd2 0 rd 0 1
Vd2 od2 hd2 0

Xpe re oe1 oe2 vdd mirror_p_w1_f1
Ie  re 0 {iref}
Ee1 he1 0 re 0 1
Ve1 oe1 he1 0
Ee2 he2 0 re 0 1
Ve2 oe2 he2 0

Xpf rf of1 of2 vdd mirror_p_w4_f3
If  rf 0 {iref}
Ef1 hf1 0 rf 0 1
Vf1 of1 hf1 0
Ef2 hf2 0 rf 0 1
Vf2 of2 hf2 0

* ----------------------------------------------------------------------------
* Wide mirrors with latch-up taps, 3:5
* ----------------------------------------------------------------------------

Xnk rk ok1 0 mirror_n_w10_open
Ik  vdd rk {iref}
Ek1 hk1 0 rk 0 1
Vk1 hk1 ok1 0

Xnl rl ol1 0 mirror_n_w14_ring
Il  vdd rl {iref}
El1 hl1 0 rl 0 1
Vl1 hl1 ol1 0

Xpm rm om1 vdd mirror_p_w10_open
Im  rm 0 {iref}
Em1 hm1 0 rm 0 1
Vm1 om1 hm1 0

Xpn rn on1 vdd mirror_p_w14_open
In  rn 0 {iref}
En1 hn1 0 rn 0 1
Vn1 on1 hn1 0

* ----------------------------------------------------------------------------
* High-threshold PMOS mirror, 1:2:2
* ----------------------------------------------------------------------------

Xpo ro oo1 oo2 vdd mirror_p_hvt
Io  ro 0 {iref}
Eo1 ho1 0 ro 0 1
Vo1 oo1 ho1 0
Eo2 ho2 0 ro 0 1
Vo2 oo2 ho2 0

.control
op

* signed error in percent of ratio times reference
let iref = 10e-6
foreach output va1 va2 vb1 vb2 vc1 vc2
  let error = 100 * (i($output) / (4 * iref) - 1)
  echo "ratio_error_pct = $&error"
end
foreach output vd1 vd2 ve1 ve2 vf1 vf2 vg1 vh1 vo1 vo2
  let error = 100 * (i($output) / (2 * iref) - 1)
  echo "ratio_error_pct = $&error"
end
let error = 100 * (i(vi1) / (3 * iref) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(vj1) / (1.5 * iref) - 1)
echo "ratio_error_pct = $&error"
foreach output vk1 vl1 vm1 vn1
  let error = 100 * (i($output) / (5 / 3 * iref) - 1)
  echo "ratio_error_pct = $&error"
end
.endc
.end
