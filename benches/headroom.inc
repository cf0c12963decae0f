* reset-level headroom

* measure vr minus Vcap,DC
* Taken at the end of soft reset number headroom_reset, counted from the first,
* against the higher of the two cs_top levels. The deck defines half.
meas tran soft_end when v(out_reset)=$&half fall=$&headroom_reset
meas tran vr_level find v(xdut.vr) at=$&soft_end
meas tran vcap_p find v(xdut.xpreamp.cs_top_p) at=$&soft_end
meas tran vcap_n find v(xdut.xpreamp.cs_top_n) at=$&soft_end
let headroom = vr_level - vcap_p
if vcap_n gt vcap_p
  let headroom = vr_level - vcap_n
end
print headroom
