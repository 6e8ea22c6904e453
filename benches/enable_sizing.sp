* ----------------------------------------------------------------------------
* enable_sizing.sp   enable stage sizes against the settled ring stage
* ----------------------------------------------------------------------------

* The enable-sizing target of the Makefile writes a run deck for each corner,
* which sets the kit's corner, the temperature and the parameter vdd and then
* includes this bench.
.include ../cells/cmos_inv.spice
.include ../cells/bicmos_inv.spice
.include ../cells/ring_en.spice
.include ../cells/bicmos_en.spice

* ----------------------------------------------------------------------------
* Enable stages beside ring_en and bicmos_en
* ----------------------------------------------------------------------------

* ring_en with its EN NMOS twice cmos_inv's NMOS instead of four times
.subckt ring_en_x2 A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=1.3u   l=0.13u  ng=1
XMNE  stack  EN  VSS    VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
.ends ring_en_x2

* ring_en before the skew, with equal NMOS and equal PMOS
.subckt ring_en_equal A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XMNE  stack  EN  VSS    VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
.ends ring_en_equal

* bicmos_en with its EN NMOS twice as wide as the A pull-down
.subckt bicmos_en_x2 A EN Y VDD VSS
XQ1   VDD    base  Y      VSS  npn13G2       Nx=1
XMPB  base   A     VDD    VDD  sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMPF  Y      A     VDD    VDD  sg13_lv_pmos  w=8.8u   l=0.13u  ng=4
XMPE  Y      EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMND  base   A     Y      VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y      A     stack  VSS  sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
XMNE  stack  gate  VSS    VSS  sg13_lv_nmos  w=24.0u  l=0.13u  ng=10
XMPI  enb    EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMNI  enb    EN    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMPG  gate   enb   VDD    VDD  sg13_lv_pmos  w=1.0u   l=1.0u   ng=1
XMNG  gate   enb   VSS    VSS  sg13_lv_nmos  w=0.3u   l=1.0u   ng=1
.ends bicmos_en_x2

* bicmos_en with its EN NMOS as wide as the A pull-down
.subckt bicmos_en_x1 A EN Y VDD VSS
XQ1   VDD    base  Y      VSS  npn13G2       Nx=1
XMPB  base   A     VDD    VDD  sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMPF  Y      A     VDD    VDD  sg13_lv_pmos  w=8.8u   l=0.13u  ng=4
XMPE  Y      EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMND  base   A     Y      VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y      A     stack  VSS  sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
XMNE  stack  gate  VSS    VSS  sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
XMPI  enb    EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMNI  enb    EN    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMPG  gate   enb   VDD    VDD  sg13_lv_pmos  w=1.0u   l=1.0u   ng=1
XMNG  gate   enb   VSS    VSS  sg13_lv_nmos  w=0.3u   l=1.0u   ng=1
.ends bicmos_en_x1

* ----------------------------------------------------------------------------
* Rings without their enable stage
* ----------------------------------------------------------------------------

* Stage K drives nK and the capacitance on it. The enable stage closes the
* ring from the last node to n1 outside, and the buffer taps the middle node,
* the output of stage (N - 1) / 2 in the post script's count.
.subckt cmos_chain27 n1 n27 OUT VDD VSS wire=1f
xstage2   n1   n2   VDD  VSS  cmos_inv
xstage3   n2   n3   VDD  VSS  cmos_inv
xstage4   n3   n4   VDD  VSS  cmos_inv
xstage5   n4   n5   VDD  VSS  cmos_inv
xstage6   n5   n6   VDD  VSS  cmos_inv
xstage7   n6   n7   VDD  VSS  cmos_inv
xstage8   n7   n8   VDD  VSS  cmos_inv
xstage9   n8   n9   VDD  VSS  cmos_inv
xstage10  n9   n10  VDD  VSS  cmos_inv
xstage11  n10  n11  VDD  VSS  cmos_inv
xstage12  n11  n12  VDD  VSS  cmos_inv
xstage13  n12  n13  VDD  VSS  cmos_inv
xstage14  n13  n14  VDD  VSS  cmos_inv
xstage15  n14  n15  VDD  VSS  cmos_inv
xstage16  n15  n16  VDD  VSS  cmos_inv
xstage17  n16  n17  VDD  VSS  cmos_inv
xstage18  n17  n18  VDD  VSS  cmos_inv
xstage19  n18  n19  VDD  VSS  cmos_inv
xstage20  n19  n20  VDD  VSS  cmos_inv
xstage21  n20  n21  VDD  VSS  cmos_inv
xstage22  n21  n22  VDD  VSS  cmos_inv
xstage23  n22  n23  VDD  VSS  cmos_inv
xstage24  n23  n24  VDD  VSS  cmos_inv
xstage25  n24  n25  VDD  VSS  cmos_inv
xstage26  n25  n26  VDD  VSS  cmos_inv
xstage27  n26  n27  VDD  VSS  cmos_inv
xbuffer   n14  OUT  VDD  VSS  cmos_inv
c1        n1   VSS  {wire}
c2        n2   VSS  {wire}
c3        n3   VSS  {wire}
c4        n4   VSS  {wire}
c5        n5   VSS  {wire}
c6        n6   VSS  {wire}
c7        n7   VSS  {wire}
c8        n8   VSS  {wire}
c9        n9   VSS  {wire}
c10       n10  VSS  {wire}
c11       n11  VSS  {wire}
c12       n12  VSS  {wire}
c13       n13  VSS  {wire}
c14       n14  VSS  {wire}
c15       n15  VSS  {wire}
c16       n16  VSS  {wire}
c17       n17  VSS  {wire}
c18       n18  VSS  {wire}
c19       n19  VSS  {wire}
c20       n20  VSS  {wire}
c21       n21  VSS  {wire}
c22       n22  VSS  {wire}
c23       n23  VSS  {wire}
c24       n24  VSS  {wire}
c25       n25  VSS  {wire}
c26       n26  VSS  {wire}
c27       n27  VSS  {wire}
.ends cmos_chain27

.subckt bicmos_chain27 n1 n27 OUT VDD VSS wire=3f
xstage2   n1   n2   VDD  VSS  bicmos_inv
xstage3   n2   n3   VDD  VSS  bicmos_inv
xstage4   n3   n4   VDD  VSS  bicmos_inv
xstage5   n4   n5   VDD  VSS  bicmos_inv
xstage6   n5   n6   VDD  VSS  bicmos_inv
xstage7   n6   n7   VDD  VSS  bicmos_inv
xstage8   n7   n8   VDD  VSS  bicmos_inv
xstage9   n8   n9   VDD  VSS  bicmos_inv
xstage10  n9   n10  VDD  VSS  bicmos_inv
xstage11  n10  n11  VDD  VSS  bicmos_inv
xstage12  n11  n12  VDD  VSS  bicmos_inv
xstage13  n12  n13  VDD  VSS  bicmos_inv
xstage14  n13  n14  VDD  VSS  bicmos_inv
xstage15  n14  n15  VDD  VSS  bicmos_inv
xstage16  n15  n16  VDD  VSS  bicmos_inv
xstage17  n16  n17  VDD  VSS  bicmos_inv
xstage18  n17  n18  VDD  VSS  bicmos_inv
xstage19  n18  n19  VDD  VSS  bicmos_inv
xstage20  n19  n20  VDD  VSS  bicmos_inv
xstage21  n20  n21  VDD  VSS  bicmos_inv
xstage22  n21  n22  VDD  VSS  bicmos_inv
xstage23  n22  n23  VDD  VSS  bicmos_inv
xstage24  n23  n24  VDD  VSS  bicmos_inv
xstage25  n24  n25  VDD  VSS  bicmos_inv
xstage26  n25  n26  VDD  VSS  bicmos_inv
xstage27  n26  n27  VDD  VSS  bicmos_inv
xbuffer   n14  OUT  VDD  VSS  cmos_inv
c1        n1   VSS  {wire}
c2        n2   VSS  {wire}
c3        n3   VSS  {wire}
c4        n4   VSS  {wire}
c5        n5   VSS  {wire}
c6        n6   VSS  {wire}
c7        n7   VSS  {wire}
c8        n8   VSS  {wire}
c9        n9   VSS  {wire}
c10       n10  VSS  {wire}
c11       n11  VSS  {wire}
c12       n12  VSS  {wire}
c13       n13  VSS  {wire}
c14       n14  VSS  {wire}
c15       n15  VSS  {wire}
c16       n16  VSS  {wire}
c17       n17  VSS  {wire}
c18       n18  VSS  {wire}
c19       n19  VSS  {wire}
c20       n20  VSS  {wire}
c21       n21  VSS  {wire}
c22       n22  VSS  {wire}
c23       n23  VSS  {wire}
c24       n24  VSS  {wire}
c25       n25  VSS  {wire}
c26       n26  VSS  {wire}
c27       n27  VSS  {wire}
.ends bicmos_chain27

* The 100 fF load stands in for the cap_load slice on every node
.subckt bicmos_chain7 n1 n7 OUT VDD VSS load=100f wire=5f
xstage2   n1   n2   VDD  VSS  bicmos_inv
xstage3   n2   n3   VDD  VSS  bicmos_inv
xstage4   n3   n4   VDD  VSS  bicmos_inv
xstage5   n4   n5   VDD  VSS  bicmos_inv
xstage6   n5   n6   VDD  VSS  bicmos_inv
xstage7   n6   n7   VDD  VSS  bicmos_inv
xbuffer   n4   OUT  VDD  VSS  cmos_inv
c1        n1   VSS  {load + wire}
c2        n2   VSS  {load + wire}
c3        n3   VSS  {load + wire}
c4        n4   VSS  {load + wire}
c5        n5   VSS  {load + wire}
c6        n6   VSS  {load + wire}
c7        n7   VSS  {load + wire}
.ends bicmos_chain7

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The supplies ramp up from zero and EN rises once the stopped rings have
* settled, the start that every ring bench of the project takes. The run
* lasts 45 expected periods of the slowest ring after EN rises, of which the
* post script skips five rising crossings and keeps 30 periods. The slow
* corner is the only one below 1.14 V.
.param enable   = 3n
.param ramp     = 0.5n
.param edge     = 20p
.param period   = {vdd < 1.14 ? 2.7n : 1.7n}
.param stop     = {enable + 45 * period}
.param max_step = 5p

ven  en  0  pwl(0 0 {enable} 0 {enable + edge} {vdd})

* ----------------------------------------------------------------------------
* Rings
* ----------------------------------------------------------------------------

* Each ring has its own supply, whose current the post script averages, and
* the tags of its nodes and files name the ring and then the enable stage.
vring27_cmos_ring_en               ring27_cmos_ring_en_vdd         0                               pwl(0 0 {ramp} {vdd})
xring27_cmos_ring_en               ring27_cmos_ring_en_n1          ring27_cmos_ring_en_n27         ring27_cmos_ring_en_out         ring27_cmos_ring_en_vdd         0       cmos_chain27
xring27_cmos_ring_en_stage         ring27_cmos_ring_en_n27         en                              ring27_cmos_ring_en_n1          ring27_cmos_ring_en_vdd         0       ring_en

vring27_cmos_ring_en_x2            ring27_cmos_ring_en_x2_vdd      0                               pwl(0 0 {ramp} {vdd})
xring27_cmos_ring_en_x2            ring27_cmos_ring_en_x2_n1       ring27_cmos_ring_en_x2_n27      ring27_cmos_ring_en_x2_out      ring27_cmos_ring_en_x2_vdd      0       cmos_chain27
xring27_cmos_ring_en_x2_stage      ring27_cmos_ring_en_x2_n27      en                              ring27_cmos_ring_en_x2_n1       ring27_cmos_ring_en_x2_vdd      0       ring_en_x2

vring27_cmos_ring_en_equal         ring27_cmos_ring_en_equal_vdd   0                               pwl(0 0 {ramp} {vdd})
xring27_cmos_ring_en_equal         ring27_cmos_ring_en_equal_n1    ring27_cmos_ring_en_equal_n27   ring27_cmos_ring_en_equal_out   ring27_cmos_ring_en_equal_vdd   0       cmos_chain27
xring27_cmos_ring_en_equal_stage   ring27_cmos_ring_en_equal_n27   en                              ring27_cmos_ring_en_equal_n1    ring27_cmos_ring_en_equal_vdd   0       ring_en_equal

vring27_bicmos_bicmos_en           ring27_bicmos_bicmos_en_vdd     0                               pwl(0 0 {ramp} {vdd})
xring27_bicmos_bicmos_en           ring27_bicmos_bicmos_en_n1      ring27_bicmos_bicmos_en_n27     ring27_bicmos_bicmos_en_out     ring27_bicmos_bicmos_en_vdd     0       bicmos_chain27
xring27_bicmos_bicmos_en_stage     ring27_bicmos_bicmos_en_n27     en                              ring27_bicmos_bicmos_en_n1      ring27_bicmos_bicmos_en_vdd     0       bicmos_en

vring27_bicmos_bicmos_en_x1        ring27_bicmos_bicmos_en_x1_vdd  0                               pwl(0 0 {ramp} {vdd})
xring27_bicmos_bicmos_en_x1        ring27_bicmos_bicmos_en_x1_n1   ring27_bicmos_bicmos_en_x1_n27  ring27_bicmos_bicmos_en_x1_out  ring27_bicmos_bicmos_en_x1_vdd  0       bicmos_chain27
xring27_bicmos_bicmos_en_x1_stage  ring27_bicmos_bicmos_en_x1_n27  en                              ring27_bicmos_bicmos_en_x1_n1   ring27_bicmos_bicmos_en_x1_vdd  0       bicmos_en_x1

vring27_bicmos_bicmos_en_x2        ring27_bicmos_bicmos_en_x2_vdd  0                               pwl(0 0 {ramp} {vdd})
xring27_bicmos_bicmos_en_x2        ring27_bicmos_bicmos_en_x2_n1   ring27_bicmos_bicmos_en_x2_n27  ring27_bicmos_bicmos_en_x2_out  ring27_bicmos_bicmos_en_x2_vdd  0       bicmos_chain27
xring27_bicmos_bicmos_en_x2_stage  ring27_bicmos_bicmos_en_x2_n27  en                              ring27_bicmos_bicmos_en_x2_n1   ring27_bicmos_bicmos_en_x2_vdd  0       bicmos_en_x2

vring7_bicmos_bicmos_en            ring7_bicmos_bicmos_en_vdd      0                               pwl(0 0 {ramp} {vdd})
xring7_bicmos_bicmos_en            ring7_bicmos_bicmos_en_n1       ring7_bicmos_bicmos_en_n7       ring7_bicmos_bicmos_en_out      ring7_bicmos_bicmos_en_vdd      0       bicmos_chain7
xring7_bicmos_bicmos_en_stage      ring7_bicmos_bicmos_en_n7       en                              ring7_bicmos_bicmos_en_n1       ring7_bicmos_bicmos_en_vdd      0       bicmos_en

vring7_bicmos_bicmos_en_x1         ring7_bicmos_bicmos_en_x1_vdd   0                               pwl(0 0 {ramp} {vdd})
xring7_bicmos_bicmos_en_x1         ring7_bicmos_bicmos_en_x1_n1    ring7_bicmos_bicmos_en_x1_n7    ring7_bicmos_bicmos_en_x1_out   ring7_bicmos_bicmos_en_x1_vdd   0       bicmos_chain7
xring7_bicmos_bicmos_en_x1_stage   ring7_bicmos_bicmos_en_x1_n7    en                              ring7_bicmos_bicmos_en_x1_n1    ring7_bicmos_bicmos_en_x1_vdd   0       bicmos_en_x1

vring7_bicmos_bicmos_en_x2         ring7_bicmos_bicmos_en_x2_vdd   0                               pwl(0 0 {ramp} {vdd})
xring7_bicmos_bicmos_en_x2         ring7_bicmos_bicmos_en_x2_n1    ring7_bicmos_bicmos_en_x2_n7    ring7_bicmos_bicmos_en_x2_out   ring7_bicmos_bicmos_en_x2_vdd   0       bicmos_chain7
xring7_bicmos_bicmos_en_x2_stage   ring7_bicmos_bicmos_en_x2_n7    en                              ring7_bicmos_bicmos_en_x2_n1    ring7_bicmos_bicmos_en_x2_vdd   0       bicmos_en_x2

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1

* Saved vectors
foreach ring ring27_cmos_ring_en ring27_cmos_ring_en_x2 ring27_cmos_ring_en_equal ring27_bicmos_bicmos_en ring27_bicmos_bicmos_en_x1 ring27_bicmos_bicmos_en_x2
  save v({$ring}_n1) v({$ring}_n27) v({$ring}_out) i(v{$ring})
  foreach stage 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    save v(x{$ring}.n$stage)
  end
end
foreach ring ring7_bicmos_bicmos_en ring7_bicmos_bicmos_en_x1 ring7_bicmos_bicmos_en_x2
  save v({$ring}_n1) v({$ring}_n7) v({$ring}_out) i(v{$ring})
  foreach stage 2 3 4 5 6
    save v(x{$ring}.n$stage)
  end
end
run

* Waveform files
set wr_singlescale
set wr_vecnames
foreach ring ring27_cmos_ring_en ring27_cmos_ring_en_x2 ring27_cmos_ring_en_equal ring27_bicmos_bicmos_en ring27_bicmos_bicmos_en_x1 ring27_bicmos_bicmos_en_x2
  let node   = v(x{$ring}.n14)
  let out    = v({$ring}_out)
  let supply = i(v{$ring})
  wrdata {$ring}.dat node out supply

  let n1  = v({$ring}_n1)
  foreach stage 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    let n$stage = v(x{$ring}.n$stage)
  end
  let n27 = v({$ring}_n27)
  wrdata {$ring}.nodes.dat n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27
end

foreach ring ring7_bicmos_bicmos_en ring7_bicmos_bicmos_en_x1 ring7_bicmos_bicmos_en_x2
  let node   = v(x{$ring}.n4)
  let out    = v({$ring}_out)
  let supply = i(v{$ring})
  wrdata {$ring}.dat node out supply

  let n1 = v({$ring}_n1)
  foreach stage 2 3 4 5 6
    let n$stage = v(x{$ring}.n$stage)
  end
  let n7 = v({$ring}_n7)
  wrdata {$ring}.nodes.dat n1 n2 n3 n4 n5 n6 n7
end
.endc

.end
