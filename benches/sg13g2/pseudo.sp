* pseudo.sp  SG13G2 pseudo-resistor against its schematic devices
* ----------------------------------------------------------------------------
* Each element of pseudo_pair runs from end a to end b, with b at the level
* of g11 and a stepped 0.1 V and 0.3 V either way, and its gate held 0.25 V
* below its middle node, within the range that the replica tracker of the
* OTA gives it.
* Each replica diode runs from copy, at b's level, to that gate, and is read
* at the 0.1 V steps only, since the larger steps move the shared gate far
* enough to turn it off. Beside them,
* the same sg13_lv_pmos drawn as the schematic draws MR1A, MR1B and MRG1
* take the same bias. The currents into end a and into copy and their
* ratios, cell over schematic, are printed for each step, so that a well or
* terminal joined wrongly in the layout shows as a factor. gmin is far below
* the element's conductance, as in powerup.sp.
* ----------------------------------------------------------------------------

.option gmin = 1e-18
.option klu itl1 = 500

.param vb    = 0.45
.param vsg   = 0.25
.param swing = 0.1

Xpr a1 b1 mid1 gate1 copy1 a2 b2 mid2 gate2 copy2 0 pseudo_pair
Va1 a1    0 {vb + swing}
Vb1 b1    0 {vb}
Bg1 gate1 0 V = v(mid1) - {vsg}
Vc1 copy1 0 {vb}
Va2 a2    0 {vb + swing}
Vb2 b2    0 {vb}
Bg2 gate2 0 V = v(mid2) - {vsg}
Vc2 copy2 0 {vb}

* Schematic devices of one element and its replica
XMA as gs ms ms sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMB bs gs ms ms sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMR gs gs cs cs sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Vas as 0 {vb + swing}
Vbs bs 0 {vb}
Bgs gs 0 V = v(ms) - {vsg}
Vcs cs 0 {vb}

.control
let count = 0
foreach step 0.1 -0.1 0.3 -0.3
  alterparam swing = $step
  reset

  * Vectors of the step before are dropped, so that none of them is read twice
  destroy all
  op
  let schematic = -i(vas)
  let replica   = -i(vcs)
  foreach side 1 2
    let drawn = -i(va{$side})

    * A solution that is not at rest lets current vanish on the middle node: stop the run on it
    let balance = abs(i(va{$side}) + i(vb{$side})) / abs(i(va{$side}))
    if balance > 0.05
      echo "pseudo: side $side at $step V carries $&drawn A in at a but not out at b, so the operating point is not at rest"
      let stopped = operating_point_not_at_rest
    end
    let pseudo_current_pa = drawn / 1e-12
    let pseudo_match = drawn / schematic
    echo "pseudo_current_pa = $&pseudo_current_pa"
    echo "pseudo_match = $&pseudo_match"
    if count < 2
      let copied = -i(vc{$side})
      let pseudo_match = copied / replica
      echo "pseudo_match = $&pseudo_match"
    end
  end
  let count = count + 1
end
.endc
.end
