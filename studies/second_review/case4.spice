opamp33 second review case 4: vbc2 headroom at VDDH 3.0 V, common mode 1.9 V, ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/opamp33/opamp33_input.spice
.include ../../build/opamp33/opamp33_load.spice
.include ../../build/second_review/opamp33_input_bodyvss.spice
.include bench.spice

VDDH VDDH 0 3.0
VCM CM 0 1.9
Xbias VDDH VBN VBC1 VBP 0 bias

* cascode bodies on their sources
XinS CM CM TAILS VBC2S MIRS OUTS VDDH 0 opamp33_input
XldS VDDH VBP MIRS OUTS LAS LBS opamp33_load
XtlS TAILS VBN VBC1 0 tail
XshS VDDH TAILS SS VBC2S SS 0 shift

* cascode bodies on vss
XinV CM CM TAILV VBC2V MIRV OUTV VDDH 0 opamp33_input_bodyvss
XldV VDDH VBP MIRV OUTV LAV LBV opamp33_load
XtlV TAILV VBN VBC1 0 tail
XshV VDDH TAILV SV VBC2V 0 0 shift

.control
set num_threads=1
save all @m.xins.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xinv.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xins.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xinv.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[id]
foreach t -40 125
  option temp=$t
  op
  let vbp = v(vbp)
  echo ss_vbp@$t = $&vbp
  let vbc2 = v(vbc2s)
  let headroom = v(vddh) - v(vbc2s)
  let vds_pair = v(xins.n1) - v(tails)
  let vgs_m3 = v(vbc2s) - v(xins.n1)
  let vds_m3 = v(mirs) - v(xins.n1)
  let margin_m3 = vds_m3 - @m.xins.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let id_m3 = 2 * @m.xins.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[id]
  let tail = v(tails)
  let mir = v(mirs)
  echo ss_src_tail@$t = $&tail
  echo ss_src_mir@$t = $&mir
  echo ss_src_vbc2@$t = $&vbc2
  echo ss_src_headroom@$t = $&headroom
  echo ss_src_vds_pair@$t = $&vds_pair
  echo ss_src_vgs_m3@$t = $&vgs_m3
  echo ss_src_vds_m3@$t = $&vds_m3
  echo ss_src_vds_vdsat_m3@$t = $&margin_m3
  echo ss_src_id_m3@$t = $&id_m3
  let vbc2 = v(vbc2v)
  let headroom = v(vddh) - v(vbc2v)
  let vds_pair = v(xinv.n1) - v(tailv)
  let vgs_m3 = v(vbc2v) - v(xinv.n1)
  let vds_m3 = v(mirv) - v(xinv.n1)
  let margin_m3 = vds_m3 - @m.xinv.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let id_m3 = 2 * @m.xinv.xm3_0.msky130_fd_pr__nfet_g5v0d10v5[id]
  let tail = v(tailv)
  let mir = v(mirv)
  echo ss_vss_tail@$t = $&tail
  echo ss_vss_mir@$t = $&mir
  echo ss_vss_vbc2@$t = $&vbc2
  echo ss_vss_headroom@$t = $&headroom
  echo ss_vss_vds_pair@$t = $&vds_pair
  echo ss_vss_vgs_m3@$t = $&vgs_m3
  echo ss_vss_vds_m3@$t = $&vds_m3
  echo ss_vss_vds_vdsat_m3@$t = $&margin_m3
  echo ss_vss_id_m3@$t = $&id_m3
end
.endc
.end
