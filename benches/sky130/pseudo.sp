* pseudo.sp  SKY130 pseudo-resistor against its schematic devices
* ----------------------------------------------------------------------------
* Each element of pseudo_pair runs from end a to end b, with b at the level
* of g11 and a stepped 0.1 V and 0.3 V either way. Beside it, the same two
* pfet_01v8 drawn as the schematic draws MR1A and MR1B take the same bias.
* The currents into end a and their ratio, cell over schematic, are printed
* for each step, so that a well or terminal joined wrongly in the layout
* shows as a factor. gmin is far below the element's conductance, as in
* powerup.sp, since the default would carry as much current as the devices.
* ----------------------------------------------------------------------------

.option gmin = 1e-18
.option klu itl1 = 500

.param vb    = 0.6
.param swing = 0.1

Xpr a1 b1 mid1 a2 b2 mid2 0 pseudo_pair
Va1 a1 0 {vb + swing}
Vb1 b1 0 {vb}
Va2 a2 0 {vb + swing}
Vb2 b2 0 {vb}

* Schematic devices of one element
XMA as ms ms ms sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB bs ms ms ms sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vas as 0 {vb + swing}
Vbs bs 0 {vb}

* The middle nodes float between two devices that barely conduct at the cold corners
.nodeset v(mid1) = {vb} v(mid2) = {vb} v(ms) = {vb}

.control
foreach step 0.1 -0.1 0.3 -0.3
  alterparam swing = $step
  reset

  * Vectors of the step before are dropped, so that none of them is read twice
  destroy all
  op
  let schematic = -i(vas)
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
  end
end
.endc
.end
