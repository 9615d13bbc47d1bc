* pair_gm: the pair's negative conductance against gm/2 from its operating point

.include pair_y.sp

* Device names are the schematic's, so this deck runs on the schematic only.
.control
set num_threads=1
save all
op
let gm_a_ms = @m.xdut.xma.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm_b_ms = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gds_a_ms = @m.xdut.xma.msky130_fd_pr__nfet_01v8[gds] * 1e3
let cgg_a_ff = @m.xdut.xma.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let v_tail = v(tail)
print gm_a_ms gm_b_ms gds_a_ms cgg_a_ff v_tail
.endc
.end
