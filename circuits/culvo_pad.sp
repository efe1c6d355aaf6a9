* culvo_pad: bump pad with primary ESD diodes and a low-ohm poly link to the core net
.subckt culvo_pad pad core vdd vss

* pad metal, estimate
* 50 x 50 um on met5 with met4 under it: 2500 um2 at 8.4 aF/um2 plus 200 um of edge at 37 aF/um
cw_pad pad vss 29f

* primary ESD diodes
* four 0.8 x 26 um fingers each, about 210 um of junction edge, sized for 2 kV HBM
* on a 10 mA/um rule of thumb
* rs_int is set to 0 as in the kit's own _esd wrappers. The default 0.6 nohm is
* not scaled by area in ngspice, and on a pad node away from the rails it stops
* transients with "timestep too small". The n+ diode carries its sidewall as
* area (8 fF at mid-rail) with perim=0, because the kit's sidewall term
* (php = 0.2 V) stops every transient once the pad undershoots 0.1 V.
xdup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=83.2 perim=214.4 rs_int=0
xddn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=91.3 perim=0 rs_int=0

* pad to core link
* sixteen 5.73 um strips in parallel, about 6 ohm with their heads. It stands in for the metal
* strap and stays small because the driver's 40 ohm and the read path both sit on core.
xlink0 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink1 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink2 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink3 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink4 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink5 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink6 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink7 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink8 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink9 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink10 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink11 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink12 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink13 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink14 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlink15 pad core vss sky130_fd_pr__res_high_po_5p73 l=0.5
.ends culvo_pad
