grid: DC transfer over the 9x9 grid
* ================================================================================================
* grid.sp: DC transfer over the 9x9 grid
* ================================================================================================
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0
Vy yin 0 0
.option gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vx -0.08 0.08 0.02 Vy -0.16 0.16 0.04
let vo = v(out) - v(vref)
let xin = v(xin)
let yin = v(yin)
let npts = length(vo)
if npts < 81
  echo "ERROR grid: $&npts points, not 81"
  quit 1
end
wrdata grid.dat xin yin vo
echo "grid_points = $&npts"
.endc
.end
