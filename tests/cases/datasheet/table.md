| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop core gain by a loop probe, v(out)/v(in) at 1 kHz with the DC loop closed | at least 40 | 67.625 | dB | ff_rchigh_1v62_125 | 67.625 | 70.711 | met |
| peak output for a 0.25 fC step into 150 fF, share of Q/Cf | at least 80, at most 105 | 88.313 | % | ss_rclow_1v62_125 | 88.313 | 93.514 | met |
| 10-90 % rise time of the output | at most 25 | 18.867 | ns | ss_rclow_1v62_125 | 9.8688 | 18.867 | met |
| time from the injection until the output stays within 5 % of the peak excursion from baseline | at most 1000 | 586.25 | ns | ff_rchigh_1v62_125 | 270 | 586.25 | met |
| equivalent noise charge from .noise with 50 ns CR-RC weighting, 150 fF detector | at most 200 | 149.26 | e- | ss_rclow_1v62_125 | 118.08 | 149.26 | met |
| quiescent power, vdd times the supply current and every bias current fed in | at most 30 | 27.87 | uW | ff_rchigh_1v98_125 | 22.031 | 27.87 | met |
| peak output over 10 fixed-seed mismatch samples at tt | at least 80, at most 105 | 90.95 | % | tt_1v80_27 sample 8 | 90.95 | 91.734 | met |
| return time over 10 fixed-seed mismatch samples at tt | at most 1000 | 403 | ns | tt_1v80_27 sample 1 | 374.25 | 403 | met |
| worst gain from vdd to out from 1 kHz to 10 MHz, at the lightest and heaviest load | at most -20 | -21.37 | dB | ss_rclow_1v62_125 cload=10f | -26.02 | -21.37 | met |
| peak output for a 0.25 fC step with the lightest load on out, 10 fF | at least 80, at most 105 | 98.734 | % | ss_rchigh_1v62_m40 cload=10f | 92.701 | 98.734 | met |
| return time at both ends of the bandgap's Ikrum window, 7 and 14 nA | at most 1000 | 831 | ns | ff_rchigh_1v62_125 ik=7n | 195.75 | 831 | met |
| peak output at both ends of the bandgap's Ikrum window, 7 and 14 nA | at least 80, at most 105 | 86.748 | % | ss_rclow_1v62_125 ik=14n | 86.748 | 94.178 | met |
| equivalent noise charge at the top of the bandgap's Ikrum window, where the pair's shot noise is largest | at most 200 | 161.48 | e- | ss_rclow_1v62_125 ik=14n | 126.88 | 161.48 | met |
| worst gain from vdd to out from 1 kHz to 100 MHz | at most -20 | -10.765 | dB | sf_1v62_m40 cload=10f | -21.898 | -10.765 | missed (stretch) |
| the same peak as a share of 25 mV, Q over the nominal 10 fF | at least 80, at most 105 | 109.4 | % | ss_rclow_1v62_m40 | 76.068 | 109.4 | missed (stretch) |
| output baseline moved by 0 to 5 nA of sensor leakage | at most 10 | 51.91 | mV | ss_rclow_1v62_125 | 35.294 | 51.91 | missed (stretch) |
| spread of the return time over 30 fixed-seed mismatch samples at tt | at most 0.05 | 0.030978 |  | tt_1v80_27, sigma/mean of 30 samples | 0.030978 | 0.030978 | met (stretch) |
