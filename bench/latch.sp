rect_latch trip point in the circuit's own turn-off windows
* ---------------------------------------------------------------------------
* latch.sp  latch trip point, decision delay and draw
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
* Four walks of ac - vdc, each over one recorded turn-off: side A at code 15
* (shortest conduction), at the best-PCE code and at code 0 (longest), then
* side B at the best-PCE code. en falls for the last cycles, for the idle draw.
.param period = 73.746n
.param walk   = 50
.param span   = 100m
* Each walk starts so that ac - vdc at the hold edge begins about 50 mV
* below the tt trip point of the recorded window, so that the trip points
* of the other corners and crossings stay inside its 100 mV.
.param start_short = -78m
.param start_mid   = -47m
.param start_long  = 11m
.param t_walk = {walk*period}
.param t_idle = {4*t_walk}
.param t_stop = {t_idle + 12*period}

* ---------------------------------------------------------------- recorded cycles
* One carrier cycle of the whole core at tt (truth testbench, side A),
* starting 20 ns ahead of the gate-off edge: la - vdc, gate_a over vdc and
* the ripple of vdc about its mean. Levels follow the corner's vdd.
* code 15
vla_short    la_short    0 pwl(0.000n -1.2881 0.940n -1.2191 2.440n -1.1081 3.300n -1.0455 
+ 3.840n -1.0075 4.280n -0.97782 5.000n -0.9315 5.180n -0.91884 5.300n -0.90955 5.400n -0.90084 
+ 5.500n -0.89085 5.600n -0.87931 5.700n -0.86608 5.800n -0.85123 5.920n -0.83181 
+ 6.120n -0.79869 6.240n -0.77978 6.380n -0.75894 6.600n -0.72806 6.960n -0.67934 
+ 7.380n -0.62411 7.820n -0.56785 8.220n -0.5182 8.600n -0.47247 8.980n -0.42826 
+ 9.360n -0.38561 9.760n -0.34229 10.220n -0.29409 10.720n -0.24325 11.200n -0.19587 
+ 11.660n -0.15196 12.080n -0.11332 12.500n -0.07621 12.900n -0.04239 13.300n -0.010126 
+ 13.680n 0.019032 14.060n 0.046677 14.440n 0.072785 14.820n 0.097327 15.180n 0.11911 
+ 15.540n 0.13941 15.900n 0.15824 16.280n 0.17662 16.340n 0.179 16.400n 0.18026 16.460n 0.17226 
+ 16.540n 0.15272 16.600n 0.14042 16.680n 0.12764 16.760n 0.11667 16.860n 0.10471 
+ 16.960n 0.094179 17.060n 0.08494 17.160n 0.076835 17.280n 0.068451 17.400n 0.061223 
+ 17.540n 0.053986 17.700n 0.047168 17.880n 0.040815 18.100n 0.034585 18.360n 0.028782 
+ 18.680n 0.023297 19.100n 0.017817 19.660n 0.01227 19.720n 0.011712 19.800n 0.012543 
+ 19.980n 0.017 20.060n 0.017656 20.220n 0.017934 20.580n 0.018263 20.940n 0.01712 
+ 21.300n 0.014554 21.660n 0.01053 22.020n 0.0050723 22.380n -0.0018193 22.740n -0.010163 
+ 23.100n -0.019924 23.480n -0.031789 23.840n -0.0445 24.200n -0.058611 24.580n -0.075045 
+ 24.960n -0.093042 25.340n -0.11258 25.720n -0.13364 26.100n -0.15621 26.480n -0.18029 
+ 26.860n -0.20584 27.240n -0.23285 27.640n -0.26281 28.040n -0.29434 28.440n -0.32739 
+ 28.840n -0.36195 29.240n -0.39797 29.660n -0.43734 30.080n -0.47825 30.500n -0.52068 
+ 30.940n -0.5667 31.380n -0.61424 31.880n -0.66991 32.800n -0.77431 33.100n -0.80716 
+ 33.340n -0.83201 33.540n -0.85138 33.740n -0.86927 33.920n -0.88403 34.100n -0.89753 
+ 34.320n -0.91245 34.580n -0.92841 34.920n -0.94739 35.400n -0.97229 37.140n -1.0588 
+ 37.900n -1.098 38.500n -1.1303 38.920n -1.1541 39.260n -1.1746 39.520n -1.1916 
+ 39.760n -1.2088 39.980n -1.226 40.180n -1.243 40.380n -1.2615 40.600n -1.2833 40.820n -1.3067 
+ 41.080n -1.3359 41.440n -1.3781 41.900n -1.4326 42.080n -1.4529 42.200n -1.4653 
+ 42.300n -1.4746 42.400n -1.4825 42.500n -1.4888 42.600n -1.4934 42.700n -1.496 
+ 42.800n -1.4968 42.940n -1.496 43.260n -1.4927 43.620n -1.491 44.600n -1.4891 50.580n -1.4831 
+ 52.100n -1.4816 52.140n -1.482 52.180n -1.4834 52.200n -1.4847 52.260n -1.495 52.320n -1.5038 
+ 52.340n -1.5063 52.400n -1.5095 52.420n -1.5103 52.520n -1.5116 54.600n -1.5192 
+ 55.640n -1.5214 56.640n -1.5221 57.540n -1.5212 57.660n -1.5209 57.800n -1.5184 
+ 57.920n -1.5178 58.060n -1.5186 67.920n -1.5073 69.000n -1.5051 69.500n -1.503 
+ 69.840n -1.5001 70.100n -1.4966 70.320n -1.4924 70.520n -1.4872 70.720n -1.4807 
+ 70.920n -1.4729 71.140n -1.4627 71.380n -1.4502 71.640n -1.4351 71.980n -1.4139 
+ 72.420n -1.3846 73.000n -1.3443 73.740n -1.2911) r=0
vgate_short  gate_short  0 pwl(0.000n 1.0003 16.280n 1.0013 16.320n 0.92656 16.340n 0.88125 
+ 16.480n 0.39176 16.540n 0.21313 16.600n 0.094707 16.680n 0.022148 16.820n -0.0050132 
+ 19.720n -0.0036318 19.800n 0.058504 19.900n 0.26321 20.120n 0.79099 20.180n 0.88737 
+ 20.240n 0.94555 20.360n 0.9915 21.000n 0.99998 73.740n 1.0003) r=0
vripple_short ripple_short 0 pwl(0.000n -0.00072064 10.840n -0.011463 16.300n -0.016809 
+ 16.460n -0.017139 16.580n -0.015133 16.980n -0.0050452 17.320n 0.0010435 17.760n 0.0063364 
+ 18.360n 0.010833 19.180n 0.014255 19.800n 0.015264 20.580n 0.013685 42.500n -0.0097642 
+ 52.060n -0.019111 52.240n -0.019402 52.380n -0.016936 52.780n -0.0069785 53.140n -0.00055502 
+ 53.620n 0.0053958 54.280n 0.010848 55.200n 0.015667 56.320n 0.018949 57.460n 0.019969 
+ 57.900n 0.018945 58.980n 0.017284 73.740n 0.0013978) r=0
* code 7
vla_mid      la_mid      0 pwl(0.000n -1.1898 1.440n -1.0831 2.100n -1.0353 2.580n -1.002 
+ 3.020n -0.97292 3.480n -0.94324 3.660n -0.93064 3.780n -0.92138 3.880n -0.91278 
+ 3.960n -0.90516 4.060n -0.89416 4.160n -0.88145 4.260n -0.86702 4.380n -0.8478 
+ 4.620n -0.80778 4.740n -0.78874 4.900n -0.76499 5.160n -0.72846 5.540n -0.67696 
+ 5.960n -0.62158 6.380n -0.5677 6.780n -0.51788 7.160n -0.47202 7.540n -0.42771 
+ 7.920n -0.38495 8.320n -0.34148 8.780n -0.29303 9.280n -0.24187 9.760n -0.19421 
+ 10.200n -0.15196 10.620n -0.11308 11.020n -0.0775 11.420n -0.043427 11.800n -0.012518 
+ 12.180n 0.01692 12.560n 0.044843 12.940n 0.071199 13.300n 0.094713 13.660n 0.1168 
+ 14.020n 0.13737 14.320n 0.1534 14.380n 0.15588 14.400n 0.15583 14.460n 0.15234 
+ 14.520n 0.13971 14.580n 0.12826 14.620n 0.12222 14.660n 0.11655 14.760n 0.10499 
+ 14.860n 0.095045 14.960n 0.086234 15.060n 0.078478 15.160n 0.071656 15.280n 0.064573 
+ 15.400n 0.058453 15.560n 0.051537 15.740n 0.045166 15.960n 0.038961 16.240n 0.032803 
+ 16.580n 0.027164 17.020n 0.021656 17.660n 0.015581 18.840n 0.0066609 19.720n 0.00062826 
+ 19.800n 0.0012334 19.880n 0.002555 19.980n 0.0030094 20.060n 0.0021538 20.220n -9.252e-05 
+ 20.580n -0.0054691 20.940n -0.01232 21.300n -0.020591 21.680n -0.030889 22.040n -0.042125 
+ 22.400n -0.054769 22.780n -0.069665 23.160n -0.086139 23.540n -0.10417 23.920n -0.12374 
+ 24.300n -0.14484 24.680n -0.16747 25.060n -0.19159 25.440n -0.2172 25.820n -0.24425 
+ 26.200n -0.27273 26.600n -0.30425 27.000n -0.33729 27.400n -0.37184 27.800n -0.40787 
+ 28.220n -0.44725 28.640n -0.48818 29.060n -0.53063 29.480n -0.57453 29.920n -0.62205 
+ 30.400n -0.67545 31.400n -0.78905 31.700n -0.82184 31.920n -0.84458 32.120n -0.86396 
+ 32.300n -0.88016 32.480n -0.89505 32.680n -0.91009 32.900n -0.92501 33.160n -0.94093 
+ 33.480n -0.95886 33.960n -0.98383 35.720n -1.0715 36.480n -1.1108 37.100n -1.1442 
+ 37.560n -1.1704 37.860n -1.1888 38.120n -1.2061 38.360n -1.2236 38.560n -1.2394 
+ 38.760n -1.2566 38.960n -1.2752 39.160n -1.2951 39.380n -1.3185 39.640n -1.3477 
+ 40.000n -1.3899 40.480n -1.4469 40.640n -1.4648 40.760n -1.4773 40.840n -1.4848 40.900n -1.49 
+ 41.000n -1.4973 41.100n -1.5029 41.200n -1.5068 41.300n -1.5087 41.400n -1.5089 
+ 41.580n -1.5072 41.840n -1.5047 42.220n -1.503 43.300n -1.5011 50.780n -1.4936 
+ 50.820n -1.4939 50.880n -1.4988 50.900n -1.5015 50.940n -1.509 50.960n -1.5124 
+ 51.020n -1.5191 51.100n -1.5222 51.220n -1.5232 53.320n -1.5304 54.340n -1.5323 
+ 55.320n -1.5327 56.140n -1.5318 56.260n -1.5298 56.360n -1.5286 56.440n -1.5285 
+ 56.560n -1.5293 66.500n -1.5178 67.560n -1.5157 68.060n -1.5136 68.380n -1.511 
+ 68.640n -1.5076 68.880n -1.503 69.080n -1.4978 69.280n -1.4913 69.480n -1.4834 
+ 69.700n -1.4733 69.940n -1.4606 70.220n -1.4442 70.560n -1.4226 71.000n -1.3931 
+ 71.600n -1.3509 72.420n -1.2914 73.300n -1.2261 73.740n -1.1932) r=0
vgate_mid    gate_mid    0 pwl(0.000n 1.0003 14.240n 1.0073 14.340n 0.90297 14.440n 0.56145 
+ 14.520n 0.2936 14.580n 0.14736 14.660n 0.039868 14.780n -0.0037006 19.720n -0.0022236 
+ 19.800n 0.054999 19.900n 0.25913 20.120n 0.79335 20.180n 0.89041 20.260n 0.95937 
+ 20.420n 1.0002 73.740n 1.0003) r=0
vripple_mid  ripple_mid  0 pwl(0.000n -0.0033369 14.300n -0.017305 14.480n -0.017576 
+ 14.620n -0.015359 15.020n -0.0064693 15.400n -0.0004837 15.900n 0.0048563 16.600n 0.0096404 
+ 17.540n 0.013399 18.660n 0.015381 19.700n 0.015125 20.340n 0.013221 40.960n -0.0090363 
+ 50.720n -0.018653 50.900n -0.018996 51.020n -0.017166 51.420n -0.0072438 51.780n -0.00074725 
+ 52.260n 0.0051685 52.920n 0.010534 53.820n 0.015136 54.920n 0.018241 56.040n 0.019111 
+ 56.920n 0.017094 73.740n -0.0012463) r=0
* code 0
vla_long     la_long     0 pwl(0.000n -0.99012 0.460n -0.96011 0.820n -0.93676 1.000n -0.92399 
+ 1.120n -0.91456 1.220n -0.90571 1.300n -0.89782 1.400n -0.88644 1.500n -0.87334 
+ 1.600n -0.85856 1.740n -0.83573 1.940n -0.80241 2.040n -0.78651 2.160n -0.76839 
+ 2.360n -0.73981 2.680n -0.69586 3.100n -0.63985 3.520n -0.58537 3.920n -0.5349 
+ 4.300n -0.48839 4.680n -0.4434 5.060n -0.39997 5.460n -0.35588 5.900n -0.30899 
+ 6.400n -0.25733 6.900n -0.20718 7.360n -0.16253 7.780n -0.1232 8.180n -0.087164 
+ 8.580n -0.052616 8.960n -0.021252 9.340n 0.0086458 9.720n 0.037035 10.100n 0.063883 
+ 10.460n 0.087846 10.820n 0.11037 11.220n 0.13373 11.340n 0.14021 11.380n 0.14193 
+ 11.400n 0.14222 11.440n 0.14096 11.460n 0.13987 11.540n 0.12536 11.580n 0.11847 
+ 11.640n 0.11063 11.740n 0.10006 11.860n 0.089444 11.940n 0.083155 12.040n 0.076143 
+ 12.160n 0.068842 12.280n 0.062527 12.440n 0.055394 12.620n 0.048823 12.840n 0.042432 
+ 13.120n 0.036094 13.440n 0.030596 13.860n 0.025116 14.460n 0.01917 15.500n 0.011033 
+ 19.720n -0.018229 19.840n -0.017992 19.920n -0.019663 20.040n -0.024917 20.160n -0.030416 
+ 20.480n -0.044586 20.840n -0.061981 21.220n -0.081865 21.600n -0.10331 21.980n -0.12632 
+ 22.360n -0.15087 22.740n -0.17693 23.120n -0.20448 23.500n -0.2335 23.900n -0.26561 
+ 24.300n -0.29929 24.700n -0.33452 25.100n -0.37125 25.500n -0.40946 25.920n -0.45114 
+ 26.340n -0.49436 26.760n -0.53909 27.200n -0.5875 27.660n -0.6397 28.260n -0.70965 
+ 28.820n -0.77509 29.100n -0.80661 29.320n -0.83009 29.520n -0.85008 29.700n -0.86676 
+ 29.880n -0.88206 30.060n -0.89597 30.260n -0.91004 30.500n -0.92534 30.800n -0.94277 
+ 31.220n -0.96535 32.100n -1.0102 33.120n -1.0622 33.840n -1.1002 34.400n -1.1311 
+ 34.820n -1.1556 35.140n -1.1755 35.380n -1.1917 35.600n -1.2078 35.800n -1.2237 
+ 36.000n -1.2411 36.200n -1.2599 36.400n -1.2802 36.620n -1.304 36.880n -1.3338 37.240n -1.377 
+ 37.700n -1.4329 37.880n -1.4537 38.000n -1.4665 38.100n -1.4759 38.200n -1.4839 
+ 38.300n -1.4902 38.380n -1.494 38.480n -1.4969 38.600n -1.4978 38.740n -1.4968 
+ 39.020n -1.4938 39.360n -1.4921 40.260n -1.4903 45.520n -1.4849 47.600n -1.483 
+ 47.640n -1.4836 47.680n -1.4854 47.700n -1.4875 47.740n -1.4951 47.760n -1.4986 
+ 47.820n -1.5077 47.840n -1.5094 47.900n -1.5128 47.980n -1.5143 50.060n -1.5235 
+ 51.100n -1.5265 52.080n -1.5279 53.040n -1.5277 53.460n -1.5271 53.560n -1.5255 
+ 53.660n -1.524 53.740n -1.5238 53.900n -1.5247 63.860n -1.513 64.900n -1.5109 65.400n -1.5087 
+ 65.740n -1.5058 66.000n -1.5022 66.220n -1.4978 66.420n -1.4925 66.620n -1.4858 
+ 66.820n -1.4778 67.040n -1.4675 67.280n -1.4547 67.560n -1.4382 67.900n -1.4165 
+ 68.340n -1.3869 68.940n -1.3446 69.760n -1.2851 70.660n -1.2182 72.280n -1.0975 
+ 73.020n -1.0435 73.540n -1.0069 73.740n -0.99327) r=0
vgate_long   gate_long   0 pwl(0.000n 1.0002 11.240n 1.008 11.280n 1.0063 11.340n 0.92295 
+ 11.440n 0.56889 11.520n 0.29691 11.580n 0.14745 11.660n 0.043931 11.760n 0.00061451 
+ 19.720n 0.004229 19.800n 0.063434 19.880n 0.21898 20.060n 0.65134 20.120n 0.79285 
+ 20.180n 0.88881 20.240n 0.94617 20.380n 0.9964 73.740n 1.0002) r=0
vripple_long ripple_long 0 pwl(0.000n -0.0039738 11.300n -0.014925 11.480n -0.015307 
+ 11.620n -0.013367 12.060n -0.0044507 12.500n 0.0017783 13.080n 0.0072922 13.880n 0.012201 
+ 14.920n 0.015957 16.080n 0.017691 17.280n 0.017103 18.480n 0.014173 19.620n 0.0091703 
+ 20.100n 0.0063586 33.600n -0.008276 44.800n -0.019408 47.600n -0.022453 47.740n -0.022454 
+ 47.880n -0.019649 48.260n -0.0095964 48.620n -0.002676 49.080n 0.0035695 49.720n 0.0095174 
+ 50.600n 0.014978 51.700n 0.019214 52.860n 0.021304 53.560n 0.021097 54.160n 0.019549 
+ 73.740n -0.001676) r=0
* side B at code 7, half a cycle later
vlb_mid      lb_mid      0 pwl(0.000n -1.1898 1.440n -1.0831 2.100n -1.0353 2.580n -1.002 
+ 3.020n -0.97292 3.480n -0.94324 3.660n -0.93064 3.780n -0.92138 3.880n -0.91278 
+ 3.960n -0.90516 4.060n -0.89416 4.160n -0.88145 4.260n -0.86702 4.380n -0.8478 
+ 4.620n -0.80778 4.740n -0.78874 4.900n -0.76499 5.160n -0.72846 5.540n -0.67696 
+ 5.960n -0.62158 6.380n -0.5677 6.780n -0.51788 7.160n -0.47202 7.540n -0.42771 
+ 7.920n -0.38495 8.320n -0.34148 8.780n -0.29303 9.280n -0.24187 9.760n -0.19421 
+ 10.200n -0.15196 10.620n -0.11308 11.020n -0.0775 11.420n -0.043427 11.800n -0.012518 
+ 12.180n 0.01692 12.560n 0.044843 12.940n 0.071199 13.300n 0.094713 13.660n 0.1168 
+ 14.020n 0.13737 14.320n 0.1534 14.380n 0.15588 14.400n 0.15583 14.460n 0.15234 
+ 14.520n 0.13971 14.580n 0.12826 14.620n 0.12222 14.660n 0.11655 14.760n 0.10499 
+ 14.860n 0.095045 14.960n 0.086234 15.060n 0.078478 15.160n 0.071656 15.280n 0.064573 
+ 15.400n 0.058453 15.560n 0.051537 15.740n 0.045166 15.960n 0.038961 16.240n 0.032803 
+ 16.580n 0.027164 17.020n 0.021656 17.660n 0.015581 18.840n 0.0066609 19.720n 0.00062826 
+ 19.800n 0.0012334 19.880n 0.002555 19.980n 0.0030094 20.060n 0.0021538 20.220n -9.252e-05 
+ 20.580n -0.0054691 20.940n -0.01232 21.300n -0.020591 21.680n -0.030889 22.040n -0.042125 
+ 22.400n -0.054769 22.780n -0.069665 23.160n -0.086139 23.540n -0.10417 23.920n -0.12374 
+ 24.300n -0.14484 24.680n -0.16747 25.060n -0.19159 25.440n -0.2172 25.820n -0.24425 
+ 26.200n -0.27273 26.600n -0.30425 27.000n -0.33729 27.400n -0.37184 27.800n -0.40787 
+ 28.220n -0.44725 28.640n -0.48818 29.060n -0.53063 29.480n -0.57453 29.920n -0.62205 
+ 30.400n -0.67545 31.400n -0.78905 31.700n -0.82184 31.920n -0.84458 32.120n -0.86396 
+ 32.300n -0.88016 32.480n -0.89505 32.680n -0.91009 32.900n -0.92501 33.160n -0.94093 
+ 33.480n -0.95886 33.960n -0.98383 35.720n -1.0715 36.480n -1.1108 37.100n -1.1442 
+ 37.560n -1.1704 37.860n -1.1888 38.120n -1.2061 38.360n -1.2236 38.560n -1.2394 
+ 38.760n -1.2566 38.960n -1.2752 39.160n -1.2951 39.380n -1.3185 39.640n -1.3477 
+ 40.000n -1.3899 40.480n -1.4469 40.640n -1.4648 40.760n -1.4773 40.840n -1.4848 40.900n -1.49 
+ 41.000n -1.4973 41.100n -1.5029 41.200n -1.5068 41.300n -1.5087 41.400n -1.5089 
+ 41.580n -1.5072 41.840n -1.5047 42.220n -1.503 43.300n -1.5011 50.780n -1.4936 
+ 50.820n -1.4939 50.880n -1.4988 50.900n -1.5015 50.940n -1.509 50.960n -1.5124 
+ 51.020n -1.5191 51.100n -1.5222 51.220n -1.5232 53.320n -1.5304 54.340n -1.5323 
+ 55.320n -1.5327 56.140n -1.5318 56.260n -1.5298 56.360n -1.5286 56.440n -1.5285 
+ 56.560n -1.5293 66.500n -1.5178 67.560n -1.5157 68.060n -1.5136 68.380n -1.511 
+ 68.640n -1.5076 68.880n -1.503 69.080n -1.4978 69.280n -1.4913 69.480n -1.4834 
+ 69.700n -1.4733 69.940n -1.4606 70.220n -1.4442 70.560n -1.4226 71.000n -1.3931 
+ 71.600n -1.3509 72.420n -1.2914 73.300n -1.2261 73.740n -1.1932) r=0 td={period/2}
vgate_b_mid  gate_b_mid  0 pwl(0.000n 1.0003 14.240n 1.0073 14.340n 0.90297 14.440n 0.56145 
+ 14.520n 0.2936 14.580n 0.14736 14.660n 0.039868 14.780n -0.0037006 19.720n -0.0022236 
+ 19.800n 0.054999 19.900n 0.25913 20.120n 0.79335 20.180n 0.89041 20.260n 0.95937 
+ 20.420n 1.0002 73.740n 1.0003) r=0 td={period/2}

* ---------------------------------------------------------------- supply
* The store and a 1 ohm feed, with the recorded ripple on the feed.
bsup   sup    0   v = {vdd} + (time < {t_walk} ? v(ripple_short) : time < {2*t_walk} ? v(ripple_mid) : time < {3*t_walk} ? v(ripple_long) : v(ripple_mid))
rsup   sup    vdc 1
xstore vdc    0   sky130_fd_pr__cap_mim_m3_1 w=250 l=200

* ---------------------------------------------------------------- ac inputs
* The walk steps once a cycle, between turn-offs. The unselected side
* repeats its own turn-off without the walk. A 100 ohm feed and 2 pF stand
* in for the coil node.
vwalk  ramp   0   pwl(0 0 {t_walk} {span}) r=0
bwalk  shift  0   v = (time < {t_walk} ? {start_short} : time < {2*t_walk} ? {start_mid} : time < {3*t_walk} ? {start_long} : {start_mid}) + {span}*floor(v(ramp)/{span}*{walk}+1e-6)/{walk}
bla    la_src 0   v = v(vdc) + {vdd/1.5}*(time < {t_walk} ? v(la_short) : time < {2*t_walk} ? v(la_mid) : time < {3*t_walk} ? v(la_long) : v(la_mid)) + (time < {3*t_walk} ? v(shift) : 0)
blb    lb_src 0   v = v(vdc) + {vdd/1.5}*v(lb_mid) + (time >= {3*t_walk} ? v(shift) : 0)
rla    la_src la  100
rlb    lb_src lb  100
cla    la     0   2p
clb    lb     0   2p

* ---------------------------------------------------------------- gate edges
bga    ga_src 0   v = v(vdc)*(time < {t_walk} ? v(gate_short) : time < {2*t_walk} ? v(gate_mid) : time < {3*t_walk} ? v(gate_long) : v(gate_mid))
bgb    gb_src 0   v = v(vdc)*v(gate_b_mid)
rga    ga_src gate_a 50
rgb    gb_src gate_b 50
cga    gate_a 0   20f
cgb    gate_b 0   20f

* ---------------------------------------------------------------- controls
* sel_b moves while gate_b is low, so the switch-over makes no clock.
vsel   sel_src 0  pwl(0 0 {3*t_walk+54n} 0 {3*t_walk+54.1n} {vdd})
ven    en_src  0  pwl(0 {vdd} {t_idle+12n} {vdd} {t_idle+12.1n} 0)
rsel   sel_src sel_b 1k
ren    en_src  en    1k
csel   sel_b   0  15f
cen    en      0  15f
cload  late    0  15f

vlatch vdc    vlatch_pin 0
xdut   la lb vlatch_pin 0 gate_a gate_b sel_b en late rect_latch

.tran 20p {t_stop}

.control
set num_threads=1
save v(vdc) v(la) v(lb) v(gate_a) v(gate_b) v(late) v(xdut.clk) v(xdut.pass_a) v(xdut.pass_b) i(vlatch) v(shift)
run

let vdd_now = mean(v(vdc))
let half = vdd_now/2
let period = 73.746e-9
let walk = 50
let cycles = 4*walk

* ---------------------------------------------------------------- walk
* For cycle k: the gate-off edge, the hold edge of the input switch, ac -
* vdc there, and late just before the next gate-off edge.
let delta = vector(cycles)
let decision = vector(cycles)
let clock_at = vector(cycles)
let delay_hold = vector(cycles)
let k = 0
while k < cycles
  let t_from = 15e-9 + k*period
  let t_next = 15e-9 + (k+1)*period
  let tg = -1
  let tc = -1
  let dv = -1
  if k < 3*walk
    meas tran tg when v(gate_a)=$&half rise=1 from=$&t_from
    meas tran tc when v(xdut.pass_a)=$&half rise=1 from=$&tg
    meas tran dv find v(la) at=$&tc
  else
    let t_from = t_from + period/2
    let t_next = t_next + period/2
    meas tran tg when v(gate_b)=$&half rise=1 from=$&t_from
    meas tran tc when v(xdut.pass_b)=$&half rise=1 from=$&tg
    meas tran dv find v(lb) at=$&tc
  end
  if tg < t_from
    echo "latch: no gate-off edge in cycle $&k"
    quit 1
  end
  if tc < tg
    echo "latch: no hold edge after the gate-off edge of cycle $&k"
    quit 1
  end
  if dv < 0
    echo "latch: no input level at the hold edge of cycle $&k"
    quit 1
  end
  let dvdc = -1
  meas tran dvdc find v(vdc) at=$&tc
  let delta[k] = dv - dvdc
  let lv = -1
  meas tran lv find v(late) at=$&t_next
  let decision[k] = lv gt half
  let clock_at[k] = tc
  let delay_hold[k] = tc - tg
  let k = k + 1
end

* ---------------------------------------------------------------- trip points
* Each walk rises in ac, so late must fall exactly once in it.
let trip = vector(4)
let flip_at = vector(4)
let w = 0
while w < 4
  let flips = 0
  let k = w*walk + 1
  while k < (w+1)*walk
    if decision[k] <> decision[k-1]
      let flips = flips + 1
      let trip[w] = (delta[k] + delta[k-1])/2
      let flip_at[w] = k
    end
    let k = k + 1
  end
  if flips <> 1
    echo "latch: late changed $&flips times in walk $&w, expected once"
    quit 1
  end
  if decision[w*walk] = 0
    echo "latch: walk $&w did not start late"
    quit 1
  end
  let w = w + 1
end

* ---------------------------------------------------------------- decision delay
* From the latch clock to late falling at the flip of the shortest window,
* where the overdrive is least.
let t_hold = clock_at[flip_at[0]]
let t_clock = -1
meas tran t_clock when v(xdut.clk)=$&half rise=1 from=$&t_hold
let t_late = -1
meas tran t_late when v(late)=$&half fall=1 from=$&t_clock
if t_late < t_clock
  echo "latch: late did not fall after the clock of the flip"
  quit 1
end

* ---------------------------------------------------------------- draw
let i_en = 0
let i_idle = 0
let t_en_to = 4*walk*period
meas tran i_en avg i(vlatch) from=15e-9 to=$&t_en_to
let t_idle_from = t_en_to + 2*period
let t_idle_to = t_en_to + 11*period
meas tran i_idle avg i(vlatch) from=$&t_idle_from to=$&t_idle_to

let trip_short_mv = trip[0]*1e3
let trip_mid_mv = trip[1]*1e3
let trip_long_mv = trip[2]*1e3
let trip_b_mv = trip[3]*1e3
let trip_spread_mv = (vecmax(trip[0,2]) - vecmin(trip[0,2]))*1e3
let sample_delay_ns = mean(delay_hold)*1e9
let decision_ns = (t_late - t_clock)*1e9
let draw_en_uw = i_en*vdd_now*1e6
let draw_idle_nw = i_idle*vdd_now*1e9

echo "trip_short_mv = $&trip_short_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "trip_long_mv = $&trip_long_mv"
echo "trip_b_mv = $&trip_b_mv"
echo "trip_spread_mv = $&trip_spread_mv"
echo "sample_delay_ns = $&sample_delay_ns"
echo "decision_ns = $&decision_ns"
echo "draw_en_uw = $&draw_en_uw"
echo "draw_idle_nw = $&draw_idle_nw"
.endc
.end
