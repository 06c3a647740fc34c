kasbb ota operating point
vdd vdd 0 {vdd}
vcm vcm 0 {0.3*vdd}
iref ib 0 10u
xdut inp inn outp outn outp outn vcm ib vdd 0 kasbb_ota

* dc feedback only, through 1 meg-henry chokes
lfbp outp inn 1e6
lfbn outn inp 1e6

.control
op

* device probes fail on an extracted netlist, whose devices are renumbered,
* so this deck runs on the schematic alone (signoff sim --schematic)
echo "device id_ua vgs vds vdsat margin_mv"
let margin_min = 1e6
foreach dev xm1 xm2 xm1c xm2c xmt xm8 xm9 xm5a xm5b xme xmea xmeb
  let id = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[id]*1e6
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = (abs(vds) - abs(vdsat))*1000
  echo "$dev $&id $&vgs $&vds $&vdsat $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach dev xm6 xm7
  let id = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id]*1e6
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (abs(vds) - abs(vdsat))*1000
  echo "$dev $&id $&vgs $&vds $&vdsat $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach dev xm3 xm4 xmda xmdb
  let id = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = (abs(vds) - abs(vdsat))*1000
  echo "$dev $&id $&vgs $&vds $&vdsat $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
echo "ota_sat_margin_mv = $&margin_min"
.endc
.end
