* ================================================================================================
* application.sp: sources, impedances, load and wire loads
* ================================================================================================
.include wires.sp

* ---- sense inputs through their source impedance
Bisp isp_s 0 V = 0.4 + v(xin)/2
Bisn isn_s 0 V = 0.4 - v(xin)/2
Risp isp_s isp 1k
Risn isn_s isn 1k
Bvsp vsp_s 0 V = 0.4 + v(yin)/2
Bvsn vsn_s 0 V = 0.4 - v(yin)/2
Rvsp vsp_s vsp 20k
Rvsn vsn_s vsn 20k

* ---- reference and load
Vref vref_s 0 0.6
Rref vref_s vref 1k
Cload out 0 2p
