* ============================================================================
* pixel.spice  -  4T pixel and column line bench models
* ============================================================================

* Photodiode charge for a 1 V column step, from pixel_row at tt
.param col_fc_per_v = 8.2

* ----------------------------------------------------------------------------
* 4T pixel
* ----------------------------------------------------------------------------
* pd carries only the TX source junction, so all the charge that a bench pulls
* out of pd during the transfer reaches fd, as with a pinned diode that
* empties completely. A linear pd capacitor keeps relaxing through the TX
* barrier and shows as lag in the following rows.

.subckt pixel px sel rst tx pd vpix vss

* reset, transfer, follower and select
xrst  vpix rst fd   vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
xtx   fd   tx  pd   vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   nf=1
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf   vpix fd  sfs  vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel  sfs  sel px   vss sky130_fd_pr__nfet_05v0_nvt  W=4    L=0.9 nf=1
+     ad=1.16   as=1.16   pd=8.58 ps=8.58

* floating diffusion
xcfd  fd   vss          sky130_fd_pr__cap_mim_m3_1   W=1.5  L=1.5 MF=1

* DC ties. Both nodes float in the operating point, so each is held there by
* an inductor that moves no charge in a transient. fd starts just under its
* soft-reset level and pd at the level it keeps between rows, under the TX
* barrier by the tx gate coupling, so the first row reads like a later one.
* The replicas run from a copy of vpix and draw nothing from it.
erep  rep  vss vpix vss 1
xrstr rep  rep fdr  vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
ifdr  fdr  vss 30n
lfd   fd   fdr 1e9
xtxr  rep  rep pdr  vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   nf=1
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ipdr  pdr  vss 20p
bpdt  pdt  vss v = v(pdr, vss) - 0.46 * v(rep, vss)
lpd   pd   pdt 1e9

.ends pixel

* ----------------------------------------------------------------------------
* Column line, 1 kOhm and 2 pF in four sections
* ----------------------------------------------------------------------------

.subckt colline a b vss
r1    a    n1  250
r2    n1   n2  250
r3    n2   n3  250
r4    n3   b   250
ca    a    vss 0.25p
c1    n1   vss 0.5p
c2    n2   vss 0.5p
c3    n3   vss 0.5p
cb    b    vss 0.25p
.ends colline
