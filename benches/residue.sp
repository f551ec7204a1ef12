* residue: stage 1 through 65 levels and its three calibration points, loaded by stage 2
.include residue_circuit.sp
.include residue_levels.inc

.csparam vsupply = {vdd}
.control
set num_threads=1
save inp inn o1p o1n c1u c1d ph1e ph2e
tran 10p 569n
linearize inp inn o1p o1n c1u c1d ph1e ph2e
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(inp) v(inn) v(o1p) v(o1n) v(c1u) v(c1d) v(ph1e) v(ph2e)
echo "supply = $&vsupply"
.endc
.end
