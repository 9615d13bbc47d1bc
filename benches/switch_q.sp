* switch_q: one band unit's differential impedance between P and N at f_q, bit on and bit off
*
* Cell:    Xdut P N B VOFF VSS band_unit (the differential band-switched capacitor unit).
* Needs:   .param vdd, f_q (the corner's) and voff_ratio (build/<kit>/sizing.spice, [spice] include).
*          This deck defines none of them: signoff puts [spice] include files ahead of the deck's
*          body, and the last .param wins, so a default here would shadow sizing's voff_ratio.
*          By hand, run a file holding a title, the kit's .lib, the three .params and the cell
*          netlist, followed by this deck less its first line.
* Drive:   P and N sit at vdd (as on the tank, through the inductors), with 0.5 V AC on each in
*          opposite phase, so v(p) - v(n) = 1 V differential and no common-mode drive.
*          The unit's current in at P is -i(vp), in at N is -i(vn).
* Writes:  switch_q_on.dat (B = vdd) and switch_q_off.dat (B = 0), one row at f_q each, by
*          wrdata with wr_singlescale and wr_vecnames: a header line, then the columns
*          frequency, re v(p), im v(p), re v(n), im v(n), re i(vp), im i(vp), re i(vn), im i(vn).
* Saves:   only the four vectors that the measure step reads, and destroys each plot (DR10).
* Prints:  nothing; the post step (python -m arlo_bank.measure switch_q) prints q_on, q_off,
*          c_on_ff and c_off_ff from these two files.

Xdut P N B VOFF VSS band_unit

VP P 0 dc {vdd} ac 0.5 0
VN N 0 dc {vdd} ac 0.5 180
VB B 0 dc {vdd}
VOFF VOFF 0 dc {voff_ratio*vdd}
VSS VSS 0 dc 0

.ac lin 1 {f_q} {f_q}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(n) i(vp) i(vn)
run
wrdata switch_q_on.dat v(p) v(n) i(vp) i(vn)
destroy all
alter vb dc=0
run
wrdata switch_q_off.dat v(p) v(n) i(vp) i(vn)
destroy all
.endc
.end
