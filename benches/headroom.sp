klocompander headroom of the slices
* The whole chain on a slow ramp, as in the transfer bench, with the operating points of the
* signal-path devices of every slice: input devices, input cascodes, tails and their cascodes,
* fold sources and fold cascodes, and the main output cascodes. Both curves at input common
* modes of 0.85 and 0.95 V.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0 pwl(0 0 30u 0 130u 1.0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set curves = ( b a )
set ranges = ( 0 1 )
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]
  foreach level 85 95
    alterparam vcm=0.$level
    reset
    * Operating-point vectors are saved after each reset, which makes the devices anew
    save v(sig) @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
    + @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[id]
    + @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[id]
    + @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[vds]
    + @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[vdsat]
    + @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[id]
    tran 0.2u 130u 0 0.2u
    wrdata headroom_{$curve}_cm{$level}.txt v(sig) @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xman.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmtp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmtn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmcp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmcn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmfp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmfn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmgp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmgn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmop.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice16.xmon.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xman.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmtp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmtn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmcp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmcn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmfp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmfn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmgp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmgn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmop.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice5.xmon.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xman.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmtp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmtn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmcp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmcn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmfp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmfn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmgp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmgn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmop.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice2.xmon.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmip1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmin1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmap.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[vds]
+ @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xman.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmtp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmtn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmcp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmcn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmfp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmfn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmgp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmgn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmop.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xslices.xslice1.xmon.msky130_fd_pr__pfet_01v8[id]
    echo "headroom: curve $curve, input common mode 0.$level V done"
  end
end
.endc
.end
