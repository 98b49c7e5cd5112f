* ============================================================================
* pixel.spice  -  4T pixel and column line bench models
* ============================================================================

* Photodiode charge for a 1 V column step, from pixel_row at tt
.param col_fc_per_v = 7.85

* ----------------------------------------------------------------------------
* 4T pixel
* ----------------------------------------------------------------------------

.subckt pixel px sel rst tx pd vpix vss

* reset, follower and select
xrst  vpix rst fd   vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
xsf   vpix fd  sfs  vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel  sfs  sel px   vss sky130_fd_pr__nfet_05v0_nvt  W=4    L=0.9 nf=1
+     ad=1.16   as=1.16   pd=8.58 ps=8.58

* floating diffusion
xcfd  fd   vss          sky130_fd_pr__cap_mim_m3_1   W=1.5  L=1.5 MF=1

* pinned photodiode
* The well sits at its pinning level when empty and falls by its charge over
* cpd. The inductor holds it there in the operating point and moves no charge
* in a transient.
vpin  pin  vss 1.2
cpd   pd   vss 10f
lpd   pd   pin 1e9

* transfer gate
* A kit MOSFET here would take its electrons from pd as from a contact, and
* the charge left under its barrier would lag into the next rows. The
* transfer is drawn from fd into the well instead, while the well holds
* charge and tx is above 2 V (the channel above the pinning level), so fd
* receives exactly the charge pulled from pd, within 10 ns. ctx is the
* overlap of a W 0.42 L 1 gate at fd (0.124 fF from the kit at tt), and its
* feedthrough returns when tx falls.
ctx   tx   fd   0.124f
btx   fd   pd   i = 1u * max(v(pin) - v(pd), 0) / (1 + exp((2 - v(tx, vss)) / 0.1))

* fd DC tie
* fd floats in the operating point, so an inductor ties it to a replica of
* RST at 30 nA, just under its soft-reset level. The replica runs from a copy
* of vpix and draws nothing from it. The 30 nA folds back over its last
* 50 mV, so that an operating point with vpix at 0 (a power-up bench) leaves
* no current in the inductor.
erep  rep  vss vpix vss 1
xrstr rep  rep fdr  vss sky130_fd_pr__nfet_05v0_nvt  W=1    L=0.9 nf=1
+     ad=0.29   as=0.29   pd=2.58 ps=2.58
bfdr  fdr  vss i = 30n * (1 - exp(-max(v(fdr, vss), 0) / 50m))
lfd   fd   fdr 1e9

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
