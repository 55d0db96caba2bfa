| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency where the differential gain is 3 dB below its value at 10 MHz | at least 2.5 | 1.1215 | GHz | slow_cold | 1.1215 | 3.3131 | missed (stretch) |
| quiescent current drawn from VDD | at most 6 | 5.865 | mA | fast_hot | 0.81816 | 5.865 | met (stretch) |
| largest distance of the tuned supply, the loop and the filter's nodes from the operating point 20 us after VDD ramps up from 0 V in 1 us | at most 1 | 0.00032227 | mV | tt | 4.6569e-05 | 0.00032227 | met |
| distance of the replica's output LOCK_OUT from LOCK_CM at the operating point | at most 5 | 1.6111 | mV | fast_hot | 1.4539 | 1.6111 | met |
| differential output offset v(OUT_P) - v(OUT_N) at the operating point, within 10 mV either way at 3 sigma about the mean | at least -10, at most 10 | 7.628 | mV | tt, 3sigma of 4 samples | -0.12661 | 7.628 | met (stretch) |
| -3 dB point under mismatch, mean less 3 sigma held at the cutoff row's 2.5 GHz | at least 2.5 | 2.418 | GHz | tt, 3sigma of 4 samples | 2.418 | 4.2061 | missed (stretch) |
