* pair_gm_sg13g2: the pair's negative conductance against gm/2 from its operating point, on SG13G2

.include pair_y.sp

* Device names are the schematic's, so this deck runs on the schematic only.
* PSP's cgg is the intrinsic gate only, so the overlaps cgsol and cgdol are added to give the whole gate.
.control
set num_threads=1
save all
op
let gm_a_ms = @n.xdut.xma.nsg13_lv_nmos[gm] * 1e3
let gm_b_ms = @n.xdut.xmb.nsg13_lv_nmos[gm] * 1e3
let gds_a_ms = @n.xdut.xma.nsg13_lv_nmos[gds] * 1e3
let cgg_a_ff = (@n.xdut.xma.nsg13_lv_nmos[cgg] + @n.xdut.xma.nsg13_lv_nmos[cgsol] + @n.xdut.xma.nsg13_lv_nmos[cgdol]) * 1e15
let v_tail = v(tail)
print gm_a_ms gm_b_ms gds_a_ms cgg_a_ff v_tail
.endc
.end
