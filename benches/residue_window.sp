* residue window: stage 1 through 97 levels across each decision threshold, after its three calibration points
.include residue_circuit.sp
.include residue_window_levels.inc

.csparam vsupply = {vdd}
.control
set num_threads=1
save inp inn o1p o1n c1u c1d ph1e ph2e
tran 10p 1601n
linearize inp inn o1p o1n c1u c1d ph1e ph2e
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(inp) v(inn) v(o1p) v(o1n) v(c1u) v(c1d) v(ph1e) v(ph2e)
echo "supply = $&vsupply"
.endc
.end
