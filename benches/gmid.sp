gm/ID tables of the core devices
* Each device is swept in VGS at |VDS| = 0.9 V, W = 5 um, for several L.
* Run through the Makefile (make gmid), which supplies models.inc and temp.inc.
.include models.inc
.include temp.inc
.param lenn=0.5 lenp=0.5

* devices under sweep
vgsn gn 0 0
vdsn dn 0 0.9
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l={lenn} as=1.45 ad=1.45 ps=10.58 pd=10.58
XML dl gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l={lenn} as=1.45 ad=1.45 ps=10.58 pd=10.58
vdsl dl 0 0.9
vddp sp 0 1.8
vgsp gp 0 1.8
vdsp dp 0 0.9
XMP dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=5 l={lenp} as=1.45 ad=1.45 ps=10.58 pd=10.58

.control
set num_threads=1
set wr_vecnames
option numdgt=6
foreach len 0.15 0.35 0.5 1 2 4
  alterparam lenn = $len
  reset
  save v(gn) v(gp)
  save @m.xmn.msky130_fd_pr__nfet_01v8[id] @m.xmn.msky130_fd_pr__nfet_01v8[gm] @m.xmn.msky130_fd_pr__nfet_01v8[gds] @m.xmn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xml.msky130_fd_pr__nfet_01v8_lvt[id] @m.xml.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xml.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xml.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]

  * sweep gate drive from 0 to 1.8 V
  dc vgsn 0 1.8 0.01
  let idn = abs(@m.xmn.msky130_fd_pr__nfet_01v8[id])
  let gmn = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
  let gdsn = @m.xmn.msky130_fd_pr__nfet_01v8[gds]
  let cggn = @m.xmn.msky130_fd_pr__nfet_01v8[cgg]
  let idl = abs(@m.xml.msky130_fd_pr__nfet_01v8_lvt[id])
  let gml = @m.xml.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gdsl = @m.xml.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cggl = @m.xml.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let vgs = v(gn)
  let gmid = gmn/idn
  let idw = idn/5
  let gain = gmn/gdsn
  let ft = gmn/(2*pi*abs(cggn))
  set file = nfet_01v8_l{$len}.tsv
  wrdata $file vgs gmid idw gain ft
  let gmid = gml/idl
  let idw = idl/5
  let gain = gml/gdsl
  let ft = gml/(2*pi*abs(cggl))
  set file = nfet_01v8_lvt_l{$len}.tsv
  wrdata $file vgs gmid idw gain ft
end

foreach len 0.35 0.5 1 2 4
  alterparam lenp = $len
  reset
  save v(gn) v(gp)
  save @m.xmn.msky130_fd_pr__nfet_01v8[id] @m.xmn.msky130_fd_pr__nfet_01v8[gm] @m.xmn.msky130_fd_pr__nfet_01v8[gds] @m.xmn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xml.msky130_fd_pr__nfet_01v8_lvt[id] @m.xml.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xml.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xml.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]

  * sweep the PMOS gate from VDD down to 0
  dc vgsp 1.8 0 -0.01
  let idp = abs(@m.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
  let gmp = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gdsp = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
  let cggp = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let vsg = 1.8 - v(gp)
  let gmid = gmp/idp
  let idw = idp/5
  let gain = gmp/gdsp
  let ft = gmp/(2*pi*abs(cggp))
  set file = pfet_01v8_lvt_l{$len}.tsv
  wrdata $file vsg gmid idw gain ft
end
.endc
.end
