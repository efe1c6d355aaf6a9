[IBIS Ver]      5.0
| Culvo DQ and RDQS pins on SKY130 (sky130A), from the schematics with wire
| estimates. Written by build/bin/culvo_ibis (ibis/culvo_ibis.cpp) and
| rebuilt by `make ibis`. Change the generator rather than this file,
| because CI builds it again and fails when the two differ.
|
| Columns and the corners of signoff/culvo.limits.toml they come from:
|   typ  tt       1.80 V   27 C  nominal resistors and capacitors
|   min  ss_hot   1.71 V  125 C  high resistors and capacitors (slow, weak)
|   max  ff_cold  1.89 V  -40 C  low resistors and capacitors (fast, strong)
|
| The V-I tables sweep the pin through 1 ohm with the driver high, low and
| disabled, and [Pullup] and [Pulldown] have the disabled pin's current
| taken out. The ESD diodes hold the pad about 1 V beyond the rails at the
| ends of the sweep, so the tables stop there. Waveforms and [Ramp] come
| from 50 ohm fixtures, with a 40 ps input edge at time 0 through 100 ohm
| and two inverters. [Ramp] takes the rising edge into 50 ohm to ground and
| the falling edge into 50 ohm to Vcc. C_comp is the pin's admittance at
| 1 GHz and mid-rail with the driver disabled. The read amplifier's input
| is taken with its gate at VDD, as in the lane decks, which puts its
| internal node on the pin and makes C_comp err high by about 150 fF.
| Values carry four significant digits.
|
[File Name]     culvo.ibs
[File Rev]      1.0
[Source]        ngspice 45 runs of the Culvo schematics, SKY130 models
[Notes]         Pin models of one Culvo data slice: DQ as an I/O buffer at
                slew code 2, and RDQS_t and RDQS_c as inputs. The bump is
                the pin, and the interposer trace begins there, so the
                package adds nothing.
|
[Component]     culvo
[Manufacturer]  Culvo
[Package]
| variable      typ          min          max
R_pkg           0.000e+00    NA           NA
L_pkg           0.000e+00    NA           NA
C_pkg           0.000e+00    NA           NA
|
[Pin]  signal_name  model_name
1      DQ           culvo_dq
2      RDQS_t       culvo_rdqs
3      RDQS_c       culvo_rdqs
4      VDD          POWER
5      VSS          GND
|
[Model]         culvo_dq
Model_type      I/O
Polarity        Non-Inverting
Enable          Active-High
Vinl = 7.800e-01
Vinh = 1.020e+00
| Vinl and Vinh span the VREF range (44.2 to 55.8 % of VDD) and 12 mV of
| offset.
| variable      typ          min          max
C_comp          5.632e-13    5.923e-13    5.308e-13
|
[Temperature Range] 2.700e+01    1.250e+02    -4.000e+01
[Voltage Range]     1.800e+00    1.710e+00    1.890e+00
|
[Pulldown]
| Vpin        I(typ)       I(min)       I(max)
-9.000e-01     -3.007e-02   -1.873e-02   -4.064e-02
-8.500e-01     -3.037e-02   -1.936e-02   -4.058e-02
-8.000e-01     -2.998e-02   -1.995e-02   -4.038e-02
-7.500e-01     -2.953e-02   -2.033e-02   -4.016e-02
-7.000e-01     -2.868e-02   -2.043e-02   -3.979e-02
-6.500e-01     -2.752e-02   -2.012e-02   -3.903e-02
-6.000e-01     -2.607e-02   -1.937e-02   -3.763e-02
-5.500e-01     -2.432e-02   -1.824e-02   -3.559e-02
-5.000e-01     -2.234e-02   -1.680e-02   -3.306e-02
-4.500e-01     -2.024e-02   -1.522e-02   -3.026e-02
-4.000e-01     -1.809e-02   -1.357e-02   -2.728e-02
-3.500e-01     -1.590e-02   -1.189e-02   -2.414e-02
-3.000e-01     -1.369e-02   -1.020e-02   -2.090e-02
-2.500e-01     -1.146e-02   -8.502e-03   -1.757e-02
-2.000e-01     -9.209e-03   -6.805e-03   -1.417e-02
-1.500e-01     -6.939e-03   -5.107e-03   -1.071e-02
-1.000e-01     -4.649e-03   -3.406e-03   -7.189e-03
-5.000e-02     -2.336e-03   -1.704e-03   -3.620e-03
0.000e+00       5.629e-09   -6.267e-07   -7.920e-07
5.000e-02       2.302e-03    1.669e-03    3.589e-03
1.000e-01       4.517e-03    3.266e-03    7.073e-03
1.500e-01       6.647e-03    4.790e-03    1.045e-02
2.000e-01       8.676e-03    6.246e-03    1.369e-02
2.500e-01       1.061e-02    7.619e-03    1.679e-02
3.000e-01       1.243e-02    8.916e-03    1.970e-02
3.500e-01       1.414e-02    1.013e-02    2.236e-02
4.000e-01       1.573e-02    1.126e-02    2.465e-02
4.500e-01       1.715e-02    1.229e-02    2.648e-02
5.000e-01       1.838e-02    1.322e-02    2.782e-02
5.500e-01       1.935e-02    1.402e-02    2.879e-02
6.000e-01       2.009e-02    1.467e-02    2.949e-02
6.500e-01       2.065e-02    1.518e-02    3.005e-02
7.000e-01       2.108e-02    1.557e-02    3.052e-02
7.500e-01       2.144e-02    1.589e-02    3.093e-02
8.000e-01       2.175e-02    1.615e-02    3.131e-02
8.500e-01       2.201e-02    1.637e-02    3.165e-02
9.000e-01       2.225e-02    1.656e-02    3.198e-02
9.500e-01       2.247e-02    1.674e-02    3.228e-02
1.000e+00       2.268e-02    1.690e-02    3.258e-02
1.050e+00       2.287e-02    1.704e-02    3.286e-02
1.100e+00       2.305e-02    1.718e-02    3.314e-02
1.150e+00       2.322e-02    1.731e-02    3.341e-02
1.200e+00       2.339e-02    1.743e-02    3.368e-02
1.250e+00       2.355e-02    1.755e-02    3.394e-02
1.300e+00       2.371e-02    1.766e-02    3.419e-02
1.350e+00       2.386e-02    1.777e-02    3.444e-02
1.400e+00       2.401e-02    1.787e-02    3.469e-02
1.450e+00       2.415e-02    1.797e-02    3.494e-02
1.500e+00       2.430e-02    1.807e-02    3.518e-02
1.550e+00       2.444e-02    1.816e-02    3.542e-02
1.600e+00       2.457e-02    1.826e-02    3.566e-02
1.650e+00       2.471e-02    1.835e-02    3.590e-02
1.700e+00       2.484e-02    1.844e-02    3.614e-02
1.750e+00       2.498e-02    1.853e-02    3.637e-02
1.800e+00       2.511e-02    1.861e-02    3.660e-02
1.850e+00       2.524e-02    1.870e-02    3.684e-02
1.900e+00       2.536e-02    1.878e-02    3.707e-02
1.950e+00       2.549e-02    1.886e-02    3.730e-02
2.000e+00       2.562e-02    1.894e-02    3.753e-02
2.050e+00       2.574e-02    1.900e-02    3.776e-02
2.100e+00       2.587e-02    1.905e-02    3.800e-02
2.150e+00       2.599e-02    1.905e-02    3.823e-02
2.200e+00       2.611e-02    1.898e-02    3.846e-02
2.250e+00       2.622e-02    1.881e-02    3.869e-02
2.300e+00       2.631e-02    1.856e-02    3.892e-02
2.350e+00       2.633e-02    1.823e-02    3.916e-02
2.400e+00       2.623e-02    1.795e-02    3.939e-02
2.450e+00       2.595e-02    1.754e-02    3.959e-02
2.500e+00       2.555e-02    1.711e-02    3.969e-02
2.550e+00       2.511e-02    1.651e-02    3.960e-02
|
[Pullup]
| Vcc - Vpin  I(typ)       I(min)       I(max)
-8.500e-01      3.055e-02    2.391e-02    3.576e-02
-8.000e-01      2.908e-02    2.339e-02    3.402e-02
-7.500e-01      2.765e-02    2.256e-02    3.234e-02
-7.000e-01      2.627e-02    2.157e-02    3.066e-02
-6.500e-01      2.477e-02    2.054e-02    2.882e-02
-6.000e-01      2.312e-02    1.930e-02    2.679e-02
-5.500e-01      2.131e-02    1.795e-02    2.459e-02
-5.000e-01      1.938e-02    1.648e-02    2.234e-02
-4.500e-01      1.740e-02    1.489e-02    2.007e-02
-4.000e-01      1.541e-02    1.324e-02    1.781e-02
-3.500e-01      1.343e-02    1.155e-02    1.556e-02
-3.000e-01      1.147e-02    9.854e-03    1.332e-02
-2.500e-01      9.515e-03    8.164e-03    1.109e-02
-2.000e-01      7.578e-03    6.490e-03    8.857e-03
-1.500e-01      5.657e-03    4.834e-03    6.634e-03
-1.000e-01      3.752e-03    3.199e-03    4.417e-03
-5.000e-02      1.866e-03    1.587e-03    2.205e-03
0.000e+00      -2.575e-11   -1.241e-09   -4.308e-12
5.000e-02      -1.824e-03   -1.548e-03   -2.164e-03
1.000e-01      -3.586e-03   -3.045e-03   -4.253e-03
1.500e-01      -5.287e-03   -4.493e-03   -6.270e-03
2.000e-01      -6.918e-03   -5.883e-03   -8.203e-03
2.500e-01      -8.483e-03   -7.219e-03   -1.006e-02
3.000e-01      -9.978e-03   -8.498e-03   -1.183e-02
3.500e-01      -1.141e-02   -9.723e-03   -1.352e-02
4.000e-01      -1.276e-02   -1.089e-02   -1.513e-02
4.500e-01      -1.405e-02   -1.200e-02   -1.665e-02
5.000e-01      -1.526e-02   -1.305e-02   -1.809e-02
5.500e-01      -1.640e-02   -1.404e-02   -1.944e-02
6.000e-01      -1.747e-02   -1.496e-02   -2.070e-02
6.500e-01      -1.846e-02   -1.583e-02   -2.187e-02
7.000e-01      -1.938e-02   -1.664e-02   -2.296e-02
7.500e-01      -2.022e-02   -1.738e-02   -2.395e-02
8.000e-01      -2.098e-02   -1.806e-02   -2.484e-02
8.500e-01      -2.168e-02   -1.868e-02   -2.563e-02
9.000e-01      -2.230e-02   -1.924e-02   -2.634e-02
9.500e-01      -2.286e-02   -1.974e-02   -2.699e-02
1.000e+00      -2.336e-02   -2.019e-02   -2.758e-02
1.050e+00      -2.383e-02   -2.059e-02   -2.813e-02
1.100e+00      -2.426e-02   -2.096e-02   -2.866e-02
1.150e+00      -2.466e-02   -2.130e-02   -2.917e-02
1.200e+00      -2.505e-02   -2.162e-02   -2.967e-02
1.250e+00      -2.542e-02   -2.191e-02   -3.015e-02
1.300e+00      -2.578e-02   -2.220e-02   -3.062e-02
1.350e+00      -2.613e-02   -2.247e-02   -3.109e-02
1.400e+00      -2.647e-02   -2.273e-02   -3.155e-02
1.450e+00      -2.680e-02   -2.298e-02   -3.200e-02
1.500e+00      -2.713e-02   -2.322e-02   -3.245e-02
1.550e+00      -2.746e-02   -2.346e-02   -3.290e-02
1.600e+00      -2.777e-02   -2.370e-02   -3.334e-02
1.650e+00      -2.809e-02   -2.392e-02   -3.378e-02
1.700e+00      -2.840e-02   -2.415e-02   -3.421e-02
1.750e+00      -2.871e-02   -2.437e-02   -3.465e-02
1.800e+00      -2.901e-02   -2.458e-02   -3.508e-02
1.850e+00      -2.932e-02   -2.480e-02   -3.551e-02
1.900e+00      -2.962e-02   -2.501e-02   -3.593e-02
1.950e+00      -2.992e-02   -2.522e-02   -3.636e-02
2.000e+00      -3.021e-02   -2.542e-02   -3.678e-02
2.050e+00      -3.051e-02   -2.562e-02   -3.720e-02
2.100e+00      -3.080e-02   -2.581e-02   -3.762e-02
2.150e+00      -3.110e-02   -2.598e-02   -3.804e-02
2.200e+00      -3.138e-02   -2.610e-02   -3.845e-02
2.250e+00      -3.166e-02   -2.606e-02   -3.887e-02
2.300e+00      -3.190e-02   -2.580e-02   -3.928e-02
2.350e+00      -3.204e-02   -2.512e-02   -3.968e-02
2.400e+00      -3.199e-02   -2.410e-02   -4.006e-02
2.450e+00      -3.168e-02   -2.277e-02   -4.033e-02
2.500e+00      -3.115e-02   -2.129e-02   -4.032e-02
2.550e+00      -3.044e-02   -1.977e-02   -3.985e-02
2.600e+00      -2.952e-02   -1.845e-02   -3.903e-02
|
[GND Clamp]
| Vpin        I(typ)       I(min)       I(max)
-9.000e-01     -9.697e-02   -4.254e-01   -2.529e-02
-8.500e-01     -2.620e-02   -1.440e-01   -9.429e-03
-8.000e-01     -9.067e-03   -5.088e-02   -5.744e-03
-7.500e-01     -4.147e-03   -1.930e-02   -3.921e-03
-7.000e-01     -2.243e-03   -7.954e-03   -2.450e-03
-6.500e-01     -1.207e-03   -3.450e-03   -1.255e-03
-6.000e-01     -5.598e-04   -1.484e-03   -4.830e-04
-5.500e-01     -2.152e-04   -5.869e-04   -1.304e-04
-5.000e-01     -6.375e-05   -2.187e-04   -3.052e-05
-4.500e-01     -1.598e-05   -7.287e-05   -5.557e-06
-4.000e-01     -2.967e-06   -2.415e-05   -8.664e-07
-3.500e-01     -5.451e-07   -7.506e-06   -8.869e-08
-3.000e-01     -1.074e-07   -2.599e-06   -1.975e-08
-2.500e-01     -4.530e-08   -1.032e-06   -1.195e-08
-2.000e-01     -3.243e-08   -5.761e-07   -9.781e-09
-1.500e-01     -2.777e-08   -4.172e-07   -8.194e-09
-1.000e-01     -2.441e-08   -3.559e-07   -6.885e-09
-5.000e-02     -2.153e-08   -3.215e-07   -5.770e-09
0.000e+00      -1.895e-08   -2.970e-07   -4.831e-09
5.000e-02      -1.666e-08   -2.759e-07   -4.032e-09
1.000e-01      -1.461e-08   -2.571e-07   -3.359e-09
1.500e-01      -1.279e-08   -2.396e-07   -2.787e-09
2.000e-01      -1.116e-08   -2.233e-07   -2.307e-09
2.500e-01      -9.733e-09   -2.080e-07   -1.900e-09
3.000e-01      -8.462e-09   -1.938e-07   -1.559e-09
3.500e-01      -7.347e-09   -1.804e-07   -1.272e-09
4.000e-01      -6.361e-09   -1.679e-07   -1.032e-09
4.500e-01      -5.501e-09   -1.563e-07   -8.319e-10
5.000e-01      -4.744e-09   -1.454e-07   -6.669e-10
5.500e-01      -4.086e-09   -1.352e-07   -5.298e-10
6.000e-01      -3.511e-09   -1.258e-07   -4.185e-10
6.500e-01      -3.013e-09   -1.169e-07   -3.272e-10
7.000e-01      -2.579e-09   -1.087e-07   -2.536e-10
7.500e-01      -2.205e-09   -1.010e-07   -1.943e-10
8.000e-01      -1.881e-09   -9.390e-08   -1.482e-10
8.500e-01      -1.603e-09   -8.726e-08   -1.116e-10
9.000e-01      -1.362e-09   -8.110e-08   -8.338e-11
9.500e-01      -1.157e-09   -7.536e-08   -6.130e-11
1.000e+00      -9.800e-10   -7.004e-08   -4.450e-11
1.050e+00      -8.284e-10   -6.509e-08   -3.150e-11
1.100e+00      -6.982e-10   -6.050e-08   -2.168e-11
1.150e+00      -5.884e-10   -5.623e-08   -1.412e-11
1.200e+00      -4.943e-10   -5.228e-08   -8.397e-12
1.250e+00      -4.146e-10   -4.860e-08   -3.953e-12
1.300e+00      -3.464e-10   -4.518e-08   -5.400e-13
1.350e+00      -2.887e-10   -4.199e-08    2.172e-12
1.400e+00      -2.394e-10   -3.899e-08    4.325e-12
1.450e+00      -1.976e-10   -3.605e-08    6.102e-12
1.500e+00      -1.617e-10   -3.286e-08    7.584e-12
1.550e+00      -1.297e-10   -2.930e-08    8.868e-12
1.600e+00      -9.303e-11   -2.548e-08    1.000e-11
1.650e+00      -4.302e-11   -1.959e-08    1.106e-11
1.700e+00      -1.113e-12   -6.546e-10    1.228e-11
|
[POWER Clamp]
| Vcc - Vpin  I(typ)       I(min)       I(max)
-8.500e-01      7.035e-03    8.185e-01    3.122e-03
-8.400e-01      6.093e-03    6.617e-01    2.972e-03
-8.300e-01      5.295e-03    5.351e-01    2.824e-03
-8.200e-01      4.678e-03    4.328e-01    2.678e-03
-8.100e-01      4.168e-03    3.500e-01    2.532e-03
-8.000e-01      3.744e-03    2.832e-01    2.386e-03
-7.900e-01      3.392e-03    2.291e-01    2.238e-03
-7.800e-01      3.081e-03    1.855e-01    2.090e-03
-7.700e-01      2.815e-03    1.509e-01    1.941e-03
-7.600e-01      2.569e-03    1.224e-01    1.791e-03
-7.500e-01      2.353e-03    9.952e-02    1.643e-03
-7.400e-01      2.148e-03    8.068e-02    1.495e-03
-7.300e-01      1.965e-03    6.573e-02    1.353e-03
-7.200e-01      1.787e-03    5.357e-02    1.211e-03
-7.100e-01      1.627e-03    4.367e-02    1.080e-03
-7.000e-01      1.471e-03    3.561e-02    9.493e-04
-6.900e-01      1.330e-03    2.898e-02    8.317e-04
-6.800e-01      1.192e-03    2.379e-02    7.154e-04
-6.700e-01      1.069e-03    1.958e-02    6.146e-04
-6.600e-01      9.469e-04    1.601e-02    5.149e-04
-6.500e-01      8.397e-04    1.315e-02    4.327e-04
-6.400e-01      7.340e-04    1.089e-02    3.515e-04
-6.300e-01      6.431e-04    8.887e-03    2.885e-04
-6.200e-01      5.533e-04    7.424e-03    2.262e-04
-6.100e-01      4.782e-04    6.114e-03    1.814e-04
-6.000e-01      4.041e-04    5.086e-03    1.371e-04
-5.900e-01      3.444e-04    4.225e-03    1.079e-04
-5.800e-01      2.854e-04    3.506e-03    7.889e-05
-5.700e-01      2.400e-04    2.933e-03    6.132e-05
-5.600e-01      1.950e-04    2.431e-03    4.385e-05
-5.500e-01      1.620e-04    2.044e-03    3.394e-05
-5.400e-01      1.292e-04    1.692e-03    2.407e-05
-5.300e-01      1.064e-04    1.428e-03    1.867e-05
-5.200e-01      8.369e-05    1.181e-03    1.329e-05
-5.100e-01      6.851e-05    9.984e-04    1.036e-05
-5.000e-01      5.340e-05    8.241e-04    7.444e-06
-4.900e-01      4.363e-05    6.968e-04    5.839e-06
-4.800e-01      3.389e-05    5.737e-04    4.235e-06
-4.700e-01      2.772e-05    4.848e-04    3.336e-06
-4.600e-01      2.155e-05    3.979e-04    2.438e-06
-4.500e-01      1.767e-05    3.358e-04    1.925e-06
-4.400e-01      1.379e-05    2.748e-04    1.413e-06
-4.300e-01      1.134e-05    2.316e-04    1.118e-06
-4.200e-01      8.888e-06    1.889e-04    8.227e-07
-4.100e-01      7.326e-06    1.591e-04    6.510e-07
-4.000e-01      5.765e-06    1.295e-04    4.794e-07
-3.900e-01      4.760e-06    1.090e-04    3.793e-07
-3.800e-01      3.755e-06    8.866e-05    2.791e-07
-3.700e-01      3.102e-06    7.463e-05    2.207e-07
-3.600e-01      2.450e-06    6.066e-05    1.622e-07
-3.500e-01      2.023e-06    5.108e-05    1.281e-07
-3.400e-01      1.596e-06    4.153e-05    9.390e-08
-3.300e-01      1.316e-06    3.499e-05    7.398e-08
-3.200e-01      1.036e-06    2.846e-05    5.406e-08
-3.100e-01      8.523e-07    2.399e-05    4.247e-08
-3.000e-01      6.682e-07    1.952e-05    3.087e-08
-2.900e-01      5.473e-07    1.645e-05    2.414e-08
-2.800e-01      4.265e-07    1.338e-05    1.742e-08
-2.700e-01      3.475e-07    1.127e-05    1.353e-08
-2.600e-01      2.684e-07    9.159e-06    9.652e-09
-2.500e-01      2.171e-07    7.701e-06    7.434e-09
-2.400e-01      1.659e-07    6.243e-06    5.216e-09
-2.300e-01      1.330e-07    5.236e-06    3.969e-09
-2.200e-01      1.001e-07    4.229e-06    2.723e-09
-2.100e-01      7.947e-08    3.535e-06    2.041e-09
-2.000e-01      5.880e-08    2.840e-06    1.359e-09
-1.900e-01      4.612e-08    2.363e-06    1.001e-09
-1.800e-01      3.344e-08    1.886e-06    6.436e-10
-1.700e-01      2.591e-08    1.560e-06    4.659e-10
-1.600e-01      1.838e-08    1.235e-06    2.883e-10
-1.500e-01      1.407e-08    1.015e-06    2.055e-10
-1.400e-01      9.753e-09    7.956e-07    1.227e-10
-1.300e-01      7.378e-09    6.493e-07    8.653e-11
-1.200e-01      5.003e-09    5.029e-07    5.034e-11
-1.100e-01      3.744e-09    4.068e-07    3.535e-11
-1.000e-01      2.485e-09    3.107e-07    2.036e-11
-9.000e-02      1.841e-09    2.483e-07    1.437e-11
-8.000e-02      1.196e-09    1.859e-07    8.384e-12
-7.000e-02      8.742e-10    1.457e-07    5.661e-12
-6.000e-02      5.523e-10    1.054e-07    2.938e-12
-5.000e-02      3.929e-10    7.933e-08    2.147e-12
-4.000e-02      2.335e-10    5.325e-08    1.356e-12
-3.000e-02      1.540e-10    3.658e-08    9.366e-13
-2.000e-02      7.458e-11    1.991e-08    5.176e-13
-1.000e-02      3.729e-11    9.954e-09    2.588e-13
0.000e+00       0.000e+00    0.000e+00    0.000e+00
|
[Ramp]
R_load = 5.000e+01
| variable  typ                  min                  max
dV/dt_r     6.168e-01/9.803e-11  5.434e-01/1.301e-10  7.013e-01/7.515e-11
dV/dt_f     6.398e-01/1.110e-10  4.951e-01/1.065e-10  8.343e-01/8.067e-11
|
[Rising Waveform]
R_fixture = 5.000e+01
V_fixture = 0.000e+00
V_fixture_min = 0.000e+00
V_fixture_max = 0.000e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.992e-07    4.169e-06    3.153e-08
2.720e-10       1.142e-06   -4.675e-06    7.201e-05
2.797e-10       3.662e-06   -5.554e-06    9.697e-05
2.873e-10       7.656e-06   -6.085e-06    1.067e-04
2.950e-10       1.359e-05   -5.932e-06    1.165e-04
3.027e-10       2.103e-05   -4.799e-06    1.354e-04
3.104e-10       2.947e-05   -2.967e-06    1.753e-04
3.180e-10       3.930e-05   -8.175e-07    2.271e-04
3.257e-10       5.367e-05    1.417e-06   -6.653e-05
3.334e-10       7.466e-05    3.651e-06   -9.685e-04
3.411e-10       9.656e-05    5.921e-06   -3.065e-03
3.487e-10       1.144e-04    8.341e-06   -6.365e-03
3.564e-10       1.254e-04    1.122e-05   -9.108e-03
3.641e-10       1.359e-04    1.481e-05   -9.844e-03
3.718e-10       1.532e-04    1.917e-05   -2.704e-04
3.794e-10       1.810e-04    2.418e-05    1.695e-02
3.871e-10       2.381e-04    3.003e-05    4.562e-02
3.948e-10       3.204e-04    3.640e-05    8.862e-02
4.024e-10       2.711e-04    4.362e-05    1.495e-01
4.101e-10      -5.852e-05    5.237e-05    2.143e-01
4.178e-10      -8.460e-04    6.320e-05    2.766e-01
4.255e-10      -2.602e-03    7.553e-05    3.373e-01
4.331e-10      -5.298e-03    8.820e-05    3.995e-01
4.408e-10      -8.497e-03    1.005e-04    4.691e-01
4.485e-10      -1.170e-02    1.116e-04    5.441e-01
4.562e-10      -1.280e-02    1.202e-04    6.203e-01
4.638e-10      -6.160e-03    1.287e-04    6.963e-01
4.715e-10       5.473e-03    1.411e-04    7.752e-01
4.792e-10       2.226e-02    1.582e-04    8.534e-01
4.869e-10       4.755e-02    1.820e-04    9.284e-01
4.945e-10       7.957e-02    2.179e-04    9.969e-01
5.022e-10       1.199e-01    2.673e-04    1.056e+00
5.099e-10       1.621e-01    2.698e-04    1.100e+00
5.176e-10       2.035e-01    1.655e-04    1.128e+00
5.252e-10       2.434e-01   -9.385e-05    1.144e+00
5.329e-10       2.838e-01   -6.470e-04    1.154e+00
5.406e-10       3.256e-01   -1.701e-03    1.159e+00
5.482e-10       3.698e-01   -3.376e-03    1.162e+00
5.559e-10       4.180e-01   -5.549e-03    1.164e+00
5.636e-10       4.685e-01   -7.791e-03    1.165e+00
5.713e-10       5.198e-01   -9.678e-03    1.166e+00
5.789e-10       5.709e-01   -1.058e-02    1.166e+00
5.866e-10       6.236e-01   -8.135e-03    1.166e+00
5.943e-10       6.769e-01   -1.739e-03    1.167e+00
6.020e-10       7.298e-01    6.911e-03    1.167e+00
6.096e-10       7.808e-01    1.797e-02    1.167e+00
6.173e-10       8.304e-01    3.299e-02    1.167e+00
6.250e-10       8.766e-01    5.236e-02    1.167e+00
6.327e-10       9.168e-01    7.492e-02    1.168e+00
6.403e-10       9.488e-01    1.009e-01    1.168e+00
6.480e-10       9.730e-01    1.289e-01    1.168e+00
6.557e-10       9.901e-01    1.569e-01    1.168e+00
6.633e-10       1.002e+00    1.841e-01    1.168e+00
6.710e-10       1.009e+00    2.113e-01    1.168e+00
6.787e-10       1.015e+00    2.384e-01    1.168e+00
6.864e-10       1.018e+00    2.661e-01    1.168e+00
6.940e-10       1.020e+00    2.944e-01    1.168e+00
7.017e-10       1.022e+00    3.244e-01    1.168e+00
7.094e-10       1.023e+00    3.559e-01    1.168e+00
7.171e-10       1.024e+00    3.885e-01    1.168e+00
7.247e-10       1.025e+00    4.215e-01    1.168e+00
7.324e-10       1.025e+00    4.553e-01    1.168e+00
7.401e-10       1.025e+00    4.896e-01    1.168e+00
7.478e-10       1.026e+00    5.243e-01    1.168e+00
7.554e-10       1.026e+00    5.590e-01    1.168e+00
7.631e-10       1.026e+00    5.943e-01    1.168e+00
7.708e-10       1.026e+00    6.295e-01    1.168e+00
7.784e-10       1.026e+00    6.636e-01    1.168e+00
7.861e-10       1.027e+00    6.973e-01    1.168e+00
7.938e-10       1.027e+00    7.297e-01    1.168e+00
8.015e-10       1.027e+00    7.602e-01    1.168e+00
8.091e-10       1.027e+00    7.876e-01    1.169e+00
8.168e-10       1.027e+00    8.118e-01    1.169e+00
8.245e-10       1.027e+00    8.322e-01    1.169e+00
8.322e-10       1.027e+00    8.487e-01    1.169e+00
8.398e-10       1.027e+00    8.615e-01    1.169e+00
8.475e-10       1.027e+00    8.716e-01    1.169e+00
8.552e-10       1.027e+00    8.793e-01    1.169e+00
8.629e-10       1.027e+00    8.851e-01    1.169e+00
8.705e-10       1.027e+00    8.895e-01    1.169e+00
8.782e-10       1.027e+00    8.929e-01    1.169e+00
8.859e-10       1.027e+00    8.954e-01    1.169e+00
8.936e-10       1.027e+00    8.973e-01    1.169e+00
9.012e-10       1.027e+00    8.988e-01    1.169e+00
9.089e-10       1.027e+00    9.000e-01    1.169e+00
9.166e-10       1.027e+00    9.009e-01    1.169e+00
9.242e-10       1.027e+00    9.016e-01    1.169e+00
9.319e-10       1.027e+00    9.022e-01    1.169e+00
9.396e-10       1.028e+00    9.027e-01    1.169e+00
9.473e-10       1.028e+00    9.030e-01    1.169e+00
9.549e-10       1.028e+00    9.033e-01    1.169e+00
9.626e-10       1.028e+00    9.036e-01    1.169e+00
9.703e-10       1.028e+00    9.038e-01    1.169e+00
9.780e-10       1.028e+00    9.040e-01    1.169e+00
9.856e-10       1.028e+00    9.042e-01    1.169e+00
9.933e-10       1.028e+00    9.043e-01    1.169e+00
1.001e-09       1.028e+00    9.044e-01    1.169e+00
1.009e-09       1.028e+00    9.045e-01    1.169e+00
1.016e-09       1.028e+00    9.046e-01    1.169e+00
1.024e-09       1.028e+00    9.047e-01    1.169e+00
|
[Rising Waveform]
R_fixture = 5.000e+01
V_fixture = 1.800e+00
V_fixture_min = 1.710e+00
V_fixture_max = 1.890e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       7.337e-01    8.848e-01    4.996e-01
2.720e-10       7.343e-01    8.848e-01    4.989e-01
2.797e-10       7.343e-01    8.849e-01    4.983e-01
2.873e-10       7.343e-01    8.849e-01    4.974e-01
2.950e-10       7.343e-01    8.850e-01    4.964e-01
3.027e-10       7.342e-01    8.851e-01    4.953e-01
3.104e-10       7.340e-01    8.852e-01    4.941e-01
3.180e-10       7.338e-01    8.853e-01    4.924e-01
3.257e-10       7.335e-01    8.853e-01    4.900e-01
3.334e-10       7.331e-01    8.853e-01    4.894e-01
3.411e-10       7.325e-01    8.854e-01    4.957e-01
3.487e-10       7.316e-01    8.854e-01    5.221e-01
3.564e-10       7.306e-01    8.854e-01    5.886e-01
3.641e-10       7.295e-01    8.853e-01    6.927e-01
3.718e-10       7.282e-01    8.853e-01    8.097e-01
3.794e-10       7.268e-01    8.852e-01    9.598e-01
3.871e-10       7.250e-01    8.850e-01    1.151e+00
3.948e-10       7.228e-01    8.849e-01    1.371e+00
4.024e-10       7.198e-01    8.847e-01    1.587e+00
4.101e-10       7.168e-01    8.844e-01    1.722e+00
4.178e-10       7.157e-01    8.841e-01    1.795e+00
4.255e-10       7.201e-01    8.837e-01    1.833e+00
4.331e-10       7.385e-01    8.832e-01    1.850e+00
4.408e-10       7.811e-01    8.826e-01    1.858e+00
4.485e-10       8.510e-01    8.819e-01    1.863e+00
4.562e-10       9.301e-01    8.811e-01    1.867e+00
4.638e-10       1.012e+00    8.802e-01    1.869e+00
4.715e-10       1.117e+00    8.793e-01    1.872e+00
4.792e-10       1.252e+00    8.782e-01    1.875e+00
4.869e-10       1.395e+00    8.770e-01    1.878e+00
4.945e-10       1.522e+00    8.756e-01    1.880e+00
5.022e-10       1.627e+00    8.739e-01    1.883e+00
5.099e-10       1.693e+00    8.716e-01    1.885e+00
5.176e-10       1.731e+00    8.692e-01    1.887e+00
5.252e-10       1.753e+00    8.670e-01    1.888e+00
5.329e-10       1.765e+00    8.660e-01    1.888e+00
5.406e-10       1.772e+00    8.681e-01    1.889e+00
5.482e-10       1.775e+00    8.769e-01    1.889e+00
5.559e-10       1.777e+00    8.975e-01    1.889e+00
5.636e-10       1.779e+00    9.339e-01    1.889e+00
5.713e-10       1.781e+00    9.867e-01    1.889e+00
5.789e-10       1.782e+00    1.046e+00    1.889e+00
5.866e-10       1.783e+00    1.103e+00    1.889e+00
5.943e-10       1.785e+00    1.164e+00    1.890e+00
6.020e-10       1.787e+00    1.238e+00    1.890e+00
6.096e-10       1.788e+00    1.323e+00    1.890e+00
6.173e-10       1.790e+00    1.406e+00    1.890e+00
6.250e-10       1.792e+00    1.478e+00    1.890e+00
6.327e-10       1.793e+00    1.542e+00    1.890e+00
6.403e-10       1.795e+00    1.595e+00    1.890e+00
6.480e-10       1.796e+00    1.632e+00    1.890e+00
6.557e-10       1.797e+00    1.655e+00    1.890e+00
6.633e-10       1.798e+00    1.670e+00    1.890e+00
6.710e-10       1.798e+00    1.679e+00    1.890e+00
6.787e-10       1.799e+00    1.684e+00    1.890e+00
6.864e-10       1.799e+00    1.688e+00    1.890e+00
6.940e-10       1.799e+00    1.689e+00    1.890e+00
7.017e-10       1.799e+00    1.691e+00    1.890e+00
7.094e-10       1.799e+00    1.692e+00    1.890e+00
7.171e-10       1.799e+00    1.693e+00    1.890e+00
7.247e-10       1.799e+00    1.694e+00    1.890e+00
7.324e-10       1.799e+00    1.694e+00    1.890e+00
7.401e-10       1.799e+00    1.695e+00    1.890e+00
7.478e-10       1.800e+00    1.696e+00    1.890e+00
7.554e-10       1.800e+00    1.696e+00    1.890e+00
7.631e-10       1.800e+00    1.697e+00    1.890e+00
7.708e-10       1.800e+00    1.698e+00    1.890e+00
7.784e-10       1.800e+00    1.699e+00    1.890e+00
7.861e-10       1.800e+00    1.700e+00    1.890e+00
7.938e-10       1.800e+00    1.701e+00    1.890e+00
8.015e-10       1.800e+00    1.702e+00    1.890e+00
8.091e-10       1.800e+00    1.703e+00    1.890e+00
8.168e-10       1.800e+00    1.704e+00    1.890e+00
8.245e-10       1.800e+00    1.705e+00    1.890e+00
8.322e-10       1.800e+00    1.706e+00    1.890e+00
8.398e-10       1.800e+00    1.707e+00    1.890e+00
8.475e-10       1.800e+00    1.707e+00    1.890e+00
8.552e-10       1.800e+00    1.708e+00    1.890e+00
8.629e-10       1.800e+00    1.708e+00    1.890e+00
8.705e-10       1.800e+00    1.708e+00    1.890e+00
8.782e-10       1.800e+00    1.709e+00    1.890e+00
8.859e-10       1.800e+00    1.709e+00    1.890e+00
8.936e-10       1.800e+00    1.709e+00    1.890e+00
9.012e-10       1.800e+00    1.709e+00    1.890e+00
9.089e-10       1.800e+00    1.709e+00    1.890e+00
9.166e-10       1.800e+00    1.709e+00    1.890e+00
9.242e-10       1.800e+00    1.709e+00    1.890e+00
9.319e-10       1.800e+00    1.709e+00    1.890e+00
9.396e-10       1.800e+00    1.709e+00    1.890e+00
9.473e-10       1.800e+00    1.709e+00    1.890e+00
9.549e-10       1.800e+00    1.709e+00    1.890e+00
9.626e-10       1.800e+00    1.709e+00    1.890e+00
9.703e-10       1.800e+00    1.710e+00    1.890e+00
9.780e-10       1.800e+00    1.710e+00    1.890e+00
9.856e-10       1.800e+00    1.710e+00    1.890e+00
9.933e-10       1.800e+00    1.710e+00    1.890e+00
1.001e-09       1.800e+00    1.710e+00    1.890e+00
1.009e-09       1.800e+00    1.710e+00    1.890e+00
1.016e-09       1.800e+00    1.710e+00    1.890e+00
1.024e-09       1.800e+00    1.710e+00    1.890e+00
|
[Falling Waveform]
R_fixture = 5.000e+01
V_fixture = 0.000e+00
V_fixture_min = 0.000e+00
V_fixture_max = 0.000e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.028e+00    9.057e-01    1.169e+00
2.920e-10       1.028e+00    9.056e-01    1.170e+00
2.997e-10       1.028e+00    9.055e-01    1.170e+00
3.074e-10       1.028e+00    9.054e-01    1.170e+00
3.151e-10       1.028e+00    9.054e-01    1.172e+00
3.228e-10       1.028e+00    9.054e-01    1.174e+00
3.305e-10       1.028e+00    9.054e-01    1.176e+00
3.382e-10       1.028e+00    9.054e-01    1.176e+00
3.459e-10       1.028e+00    9.054e-01    1.159e+00
3.536e-10       1.029e+00    9.054e-01    1.122e+00
3.612e-10       1.029e+00    9.054e-01    1.056e+00
3.689e-10       1.029e+00    9.054e-01    9.663e-01
3.766e-10       1.030e+00    9.055e-01    8.668e-01
3.843e-10       1.031e+00    9.055e-01    7.450e-01
3.920e-10       1.033e+00    9.056e-01    5.888e-01
3.997e-10       1.034e+00    9.057e-01    4.163e-01
4.074e-10       1.036e+00    9.059e-01    2.462e-01
4.151e-10       1.035e+00    9.060e-01    1.144e-01
4.228e-10       1.026e+00    9.062e-01    4.632e-02
4.305e-10       1.008e+00    9.063e-01    1.896e-02
4.382e-10       9.754e-01    9.065e-01    9.005e-03
4.459e-10       9.254e-01    9.066e-01    5.160e-03
4.536e-10       8.621e-01    9.069e-01    3.512e-03
4.613e-10       7.929e-01    9.072e-01    2.639e-03
4.690e-10       7.154e-01    9.077e-01    2.054e-03
4.767e-10       6.216e-01    9.084e-01    1.608e-03
4.843e-10       5.144e-01    9.093e-01    1.260e-03
4.920e-10       3.979e-01    9.103e-01    9.769e-04
4.997e-10       2.840e-01    9.114e-01    7.515e-04
5.074e-10       1.858e-01    9.121e-01    5.735e-04
5.151e-10       1.118e-01    9.110e-01    4.343e-04
5.228e-10       6.358e-02    9.063e-01    3.268e-04
5.305e-10       3.544e-02    8.971e-01    2.447e-04
5.382e-10       2.025e-02    8.838e-01    1.824e-04
5.459e-10       1.221e-02    8.654e-01    1.355e-04
5.536e-10       7.856e-03    8.397e-01    1.005e-04
5.613e-10       5.435e-03    8.053e-01    7.432e-05
5.690e-10       4.015e-03    7.627e-01    5.490e-05
5.767e-10       3.101e-03    7.139e-01    4.053e-05
5.844e-10       2.451e-03    6.600e-01    2.989e-05
5.921e-10       1.960e-03    6.003e-01    2.204e-05
5.998e-10       1.573e-03    5.341e-01    1.624e-05
6.074e-10       1.265e-03    4.629e-01    1.202e-05
6.151e-10       1.011e-03    3.870e-01    8.859e-06
6.228e-10       8.058e-04    3.115e-01    6.532e-06
6.305e-10       6.395e-04    2.415e-01    4.818e-06
6.382e-10       5.055e-04    1.795e-01    3.556e-06
6.459e-10       3.984e-04    1.271e-01    2.627e-06
6.536e-10       3.130e-04    8.619e-02    1.943e-06
6.613e-10       2.454e-04    5.705e-02    1.439e-06
6.690e-10       1.920e-04    3.752e-02    1.068e-06
6.767e-10       1.500e-04    2.492e-02    7.956e-07
6.844e-10       1.170e-04    1.683e-02    5.946e-07
6.921e-10       9.125e-05    1.162e-02    4.466e-07
6.998e-10       7.110e-05    8.260e-03    3.376e-07
7.075e-10       5.538e-05    6.081e-03    2.573e-07
7.152e-10       4.312e-05    4.629e-03    1.981e-07
7.229e-10       3.358e-05    3.621e-03    1.545e-07
7.306e-10       2.615e-05    2.893e-03    1.223e-07
7.382e-10       2.044e-05    2.352e-03    9.890e-08
7.459e-10       1.593e-05    1.924e-03    8.134e-08
7.536e-10       1.242e-05    1.582e-03    6.839e-08
7.613e-10       9.699e-06    1.304e-03    5.883e-08
7.690e-10       7.581e-06    1.075e-03    5.177e-08
7.767e-10       5.937e-06    8.858e-04    4.655e-08
7.844e-10       4.658e-06    7.289e-04    4.269e-08
7.921e-10       3.665e-06    5.988e-04    3.984e-08
7.998e-10       2.893e-06    4.913e-04    3.773e-08
8.075e-10       2.294e-06    4.025e-04    3.616e-08
8.152e-10       1.827e-06    3.294e-04    3.500e-08
8.229e-10       1.465e-06    2.694e-04    3.413e-08
8.306e-10       1.184e-06    2.202e-04    3.349e-08
8.383e-10       9.651e-07    1.800e-04    3.301e-08
8.460e-10       7.950e-07    1.471e-04    3.266e-08
8.537e-10       6.628e-07    1.203e-04    3.239e-08
8.613e-10       5.612e-07    9.873e-05    3.220e-08
8.690e-10       4.810e-07    8.092e-05    3.204e-08
8.767e-10       4.186e-07    6.645e-05    3.193e-08
8.844e-10       3.701e-07    5.470e-05    3.185e-08
8.921e-10       3.324e-07    4.515e-05    3.178e-08
8.998e-10       3.030e-07    3.740e-05    3.173e-08
9.075e-10       2.801e-07    3.112e-05    3.170e-08
9.152e-10       2.623e-07    2.602e-05    3.167e-08
9.229e-10       2.485e-07    2.189e-05    3.164e-08
9.306e-10       2.377e-07    1.854e-05    3.163e-08
9.383e-10       2.293e-07    1.582e-05    3.161e-08
9.460e-10       2.227e-07    1.362e-05    3.160e-08
9.537e-10       2.176e-07    1.183e-05    3.160e-08
9.614e-10       2.136e-07    1.038e-05    3.159e-08
9.691e-10       2.105e-07    9.209e-06    3.158e-08
9.768e-10       2.081e-07    8.257e-06    3.158e-08
9.844e-10       2.062e-07    7.494e-06    3.157e-08
9.921e-10       2.047e-07    6.867e-06    3.157e-08
9.998e-10       2.035e-07    6.358e-06    3.157e-08
1.008e-09       2.026e-07    5.946e-06    3.157e-08
1.015e-09       2.019e-07    5.611e-06    3.157e-08
1.023e-09       2.013e-07    5.339e-06    3.156e-08
1.031e-09       2.009e-07    5.119e-06    3.156e-08
1.038e-09       2.006e-07    4.941e-06    3.156e-08
1.046e-09       2.003e-07    4.796e-06    3.156e-08
|
[Falling Waveform]
R_fixture = 5.000e+01
V_fixture = 1.800e+00
V_fixture_min = 1.710e+00
V_fixture_max = 1.890e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.800e+00    1.710e+00    1.890e+00
2.920e-10       1.800e+00    1.710e+00    1.890e+00
2.997e-10       1.800e+00    1.710e+00    1.890e+00
3.074e-10       1.800e+00    1.710e+00    1.890e+00
3.151e-10       1.800e+00    1.710e+00    1.890e+00
3.228e-10       1.800e+00    1.710e+00    1.890e+00
3.305e-10       1.800e+00    1.710e+00    1.891e+00
3.382e-10       1.800e+00    1.710e+00    1.889e+00
3.459e-10       1.800e+00    1.710e+00    1.879e+00
3.536e-10       1.800e+00    1.710e+00    1.867e+00
3.612e-10       1.800e+00    1.710e+00    1.857e+00
3.689e-10       1.800e+00    1.710e+00    1.841e+00
3.766e-10       1.800e+00    1.710e+00    1.809e+00
3.843e-10       1.800e+00    1.710e+00    1.760e+00
3.920e-10       1.800e+00    1.710e+00    1.693e+00
3.997e-10       1.801e+00    1.710e+00    1.606e+00
4.074e-10       1.801e+00    1.710e+00    1.492e+00
4.151e-10       1.798e+00    1.710e+00    1.361e+00
4.228e-10       1.793e+00    1.710e+00    1.248e+00
4.305e-10       1.786e+00    1.710e+00    1.175e+00
4.382e-10       1.779e+00    1.710e+00    1.126e+00
4.459e-10       1.773e+00    1.710e+00    1.079e+00
4.536e-10       1.766e+00    1.710e+00    1.031e+00
4.613e-10       1.756e+00    1.710e+00    9.684e-01
4.690e-10       1.738e+00    1.710e+00    8.863e-01
4.767e-10       1.710e+00    1.710e+00    8.073e-01
4.843e-10       1.674e+00    1.710e+00    7.406e-01
4.920e-10       1.628e+00    1.711e+00    6.851e-01
4.997e-10       1.575e+00    1.711e+00    6.410e-01
5.074e-10       1.509e+00    1.711e+00    6.066e-01
5.151e-10       1.432e+00    1.709e+00    5.802e-01
5.228e-10       1.359e+00    1.705e+00    5.603e-01
5.305e-10       1.293e+00    1.700e+00    5.453e-01
5.382e-10       1.235e+00    1.695e+00    5.340e-01
5.459e-10       1.184e+00    1.690e+00    5.257e-01
5.536e-10       1.137e+00    1.685e+00    5.194e-01
5.613e-10       1.097e+00    1.681e+00    5.147e-01
5.690e-10       1.065e+00    1.678e+00    5.112e-01
5.767e-10       1.038e+00    1.673e+00    5.085e-01
5.844e-10       1.015e+00    1.667e+00    5.065e-01
5.921e-10       9.948e-01    1.657e+00    5.049e-01
5.998e-10       9.758e-01    1.641e+00    5.037e-01
6.074e-10       9.531e-01    1.621e+00    5.028e-01
6.151e-10       9.234e-01    1.596e+00    5.021e-01
6.228e-10       8.916e-01    1.569e+00    5.015e-01
6.305e-10       8.624e-01    1.537e+00    5.011e-01
6.382e-10       8.375e-01    1.501e+00    5.008e-01
6.459e-10       8.171e-01    1.458e+00    5.005e-01
6.536e-10       8.005e-01    1.409e+00    5.003e-01
6.613e-10       7.872e-01    1.362e+00    5.001e-01
6.690e-10       7.766e-01    1.319e+00    5.000e-01
6.767e-10       7.682e-01    1.280e+00    4.999e-01
6.844e-10       7.614e-01    1.246e+00    4.998e-01
6.921e-10       7.560e-01    1.212e+00    4.998e-01
6.998e-10       7.517e-01    1.179e+00    4.997e-01
7.075e-10       7.482e-01    1.146e+00    4.997e-01
7.152e-10       7.455e-01    1.115e+00    4.997e-01
7.229e-10       7.432e-01    1.087e+00    4.997e-01
7.306e-10       7.414e-01    1.062e+00    4.996e-01
7.382e-10       7.400e-01    1.042e+00    4.996e-01
7.459e-10       7.388e-01    1.026e+00    4.996e-01
7.536e-10       7.378e-01    1.013e+00    4.996e-01
7.613e-10       7.371e-01    1.002e+00    4.996e-01
7.690e-10       7.364e-01    9.931e-01    4.996e-01
7.767e-10       7.359e-01    9.857e-01    4.996e-01
7.844e-10       7.355e-01    9.795e-01    4.996e-01
7.921e-10       7.352e-01    9.741e-01    4.996e-01
7.998e-10       7.349e-01    9.694e-01    4.996e-01
8.075e-10       7.347e-01    9.649e-01    4.996e-01
8.152e-10       7.345e-01    9.604e-01    4.996e-01
8.229e-10       7.343e-01    9.554e-01    4.996e-01
8.306e-10       7.342e-01    9.496e-01    4.996e-01
8.383e-10       7.341e-01    9.432e-01    4.996e-01
8.460e-10       7.340e-01    9.364e-01    4.996e-01
8.537e-10       7.340e-01    9.297e-01    4.996e-01
8.613e-10       7.339e-01    9.235e-01    4.996e-01
8.690e-10       7.339e-01    9.177e-01    4.996e-01
8.767e-10       7.338e-01    9.125e-01    4.996e-01
8.844e-10       7.338e-01    9.080e-01    4.996e-01
8.921e-10       7.338e-01    9.042e-01    4.996e-01
8.998e-10       7.338e-01    9.010e-01    4.996e-01
9.075e-10       7.337e-01    8.983e-01    4.996e-01
9.152e-10       7.337e-01    8.960e-01    4.996e-01
9.229e-10       7.337e-01    8.941e-01    4.996e-01
9.306e-10       7.337e-01    8.925e-01    4.996e-01
9.383e-10       7.337e-01    8.912e-01    4.996e-01
9.460e-10       7.337e-01    8.902e-01    4.996e-01
9.537e-10       7.337e-01    8.893e-01    4.996e-01
9.614e-10       7.337e-01    8.885e-01    4.996e-01
9.691e-10       7.337e-01    8.879e-01    4.996e-01
9.768e-10       7.337e-01    8.874e-01    4.996e-01
9.844e-10       7.337e-01    8.870e-01    4.996e-01
9.921e-10       7.337e-01    8.866e-01    4.996e-01
9.998e-10       7.337e-01    8.863e-01    4.996e-01
1.008e-09       7.337e-01    8.860e-01    4.996e-01
1.015e-09       7.337e-01    8.858e-01    4.996e-01
1.023e-09       7.337e-01    8.857e-01    4.996e-01
1.031e-09       7.337e-01    8.855e-01    4.996e-01
1.038e-09       7.337e-01    8.854e-01    4.996e-01
1.046e-09       7.337e-01    8.853e-01    4.996e-01
|
[Model]         culvo_rdqs
Model_type      Input
Vinl = 7.800e-01
Vinh = 1.020e+00
| The strobe amplifier compares RDQS_t with RDQS_c. Vinl and Vinh are the
| DQ receiver's, for tools that want a single-ended threshold.
| variable      typ          min          max
C_comp          4.886e-13    5.127e-13    4.617e-13
|
[Temperature Range] 2.700e+01    1.250e+02    -4.000e+01
[Voltage Range]     1.800e+00    1.710e+00    1.890e+00
|
[GND Clamp]
| Vpin        I(typ)       I(min)       I(max)
-9.000e-01     -9.161e-02   -4.190e-01   -1.779e-02
-8.500e-01     -2.182e-02   -1.389e-01   -2.811e-03
-8.000e-01     -5.357e-03   -4.716e-02   -5.247e-04
-7.500e-01     -1.335e-03   -1.665e-02   -1.449e-04
-7.000e-01     -3.226e-04   -6.131e-03   -6.868e-05
-6.500e-01     -8.737e-05   -2.298e-03   -3.493e-05
-6.000e-01     -2.347e-05   -8.531e-04   -1.528e-05
-5.500e-01     -6.790e-06   -2.929e-04   -4.893e-06
-5.000e-01     -1.783e-06   -1.004e-04   -1.273e-06
-4.500e-01     -4.817e-07   -3.224e-05   -2.594e-07
-4.000e-01     -1.156e-07   -1.078e-05   -5.082e-08
-3.500e-01     -2.839e-08   -3.421e-06   -7.809e-09
-3.000e-01     -6.109e-09   -1.143e-06   -1.249e-09
-2.500e-01     -1.388e-09   -3.674e-07   -1.675e-10
-2.000e-01     -2.840e-10   -1.280e-07   -3.006e-11
-1.500e-01     -6.640e-11   -4.666e-08   -9.424e-12
-1.000e-01     -1.753e-11   -2.160e-08   -6.503e-12
-5.000e-02     -7.671e-12   -1.309e-08   -6.030e-12
0.000e+00      -5.348e-12   -1.047e-08   -5.667e-12
5.000e-02      -4.711e-12   -9.573e-09   -5.315e-12
1.000e-01      -4.280e-12   -9.298e-09   -4.964e-12
1.500e-01      -3.886e-12   -9.197e-09   -4.613e-12
2.000e-01      -3.500e-12   -9.174e-09   -4.262e-12
2.500e-01      -3.115e-12   -9.164e-09   -3.911e-12
3.000e-01      -2.729e-12   -9.159e-09   -3.559e-12
3.500e-01      -2.343e-12   -9.156e-09   -3.208e-12
4.000e-01      -1.955e-12   -9.154e-09   -2.857e-12
4.500e-01      -1.565e-12   -9.152e-09   -2.505e-12
5.000e-01      -1.173e-12   -9.150e-09   -2.154e-12
5.500e-01      -7.779e-13   -9.148e-09   -1.802e-12
6.000e-01      -3.808e-13   -9.146e-09   -1.450e-12
6.500e-01       1.910e-14   -9.144e-09   -1.098e-12
7.000e-01       4.221e-13   -9.142e-09   -7.456e-13
7.500e-01       8.281e-13   -9.140e-09   -3.934e-13
8.000e-01       1.238e-12   -9.138e-09   -4.036e-14
8.500e-01       1.651e-12   -9.135e-09    3.127e-13
9.000e-01       2.068e-12   -9.133e-09    6.660e-13
9.500e-01       2.489e-12   -9.130e-09    1.020e-12
1.000e+00       2.915e-12   -9.127e-09    1.373e-12
1.050e+00       3.345e-12   -9.124e-09    1.728e-12
1.100e+00       3.781e-12   -9.120e-09    2.083e-12
1.150e+00       4.221e-12   -9.116e-09    2.438e-12
1.200e+00       4.667e-12   -9.111e-09    2.794e-12
1.250e+00       5.119e-12   -9.104e-09    3.150e-12
1.300e+00       5.578e-12   -9.093e-09    3.507e-12
1.350e+00       6.045e-12   -9.070e-09    3.865e-12
1.400e+00       6.524e-12   -9.005e-09    4.223e-12
1.450e+00       7.054e-12   -8.784e-09    4.582e-12
1.500e+00       7.824e-12   -8.145e-09    4.942e-12
1.550e+00       1.018e-11   -7.045e-09    5.303e-12
1.600e+00       2.180e-11   -5.699e-09    5.669e-12
1.650e+00       5.018e-11   -3.506e-09    6.062e-12
1.700e+00       7.291e-11    2.381e-09    6.695e-12
|
[POWER Clamp]
| Vcc - Vpin  I(typ)       I(min)       I(max)
-8.500e-01      3.361e-03    8.124e-01    1.113e-05
-8.400e-01      2.503e-03    6.560e-01    7.239e-06
-8.300e-01      1.916e-03    5.296e-01    5.363e-06
-8.200e-01      1.411e-03    4.276e-01    3.488e-06
-8.100e-01      1.090e-03    3.452e-01    2.584e-06
-8.000e-01      7.969e-04    2.786e-01    1.680e-06
-7.900e-01      6.189e-04    2.248e-01    1.245e-06
-7.800e-01      4.506e-04    1.813e-01    8.095e-07
-7.700e-01      3.513e-04    1.470e-01    5.998e-07
-7.600e-01      2.551e-04    1.187e-01    3.900e-07
-7.500e-01      1.993e-04    9.601e-02    2.890e-07
-7.400e-01      1.445e-04    7.749e-02    1.879e-07
-7.300e-01      1.131e-04    6.272e-02    1.392e-07
-7.200e-01      8.191e-05    5.072e-02    9.055e-08
-7.100e-01      6.412e-05    4.100e-02    6.709e-08
-7.000e-01      4.644e-05    3.313e-02    4.363e-08
-6.900e-01      3.637e-05    2.670e-02    3.233e-08
-6.800e-01      2.633e-05    2.152e-02    2.103e-08
-6.700e-01      2.062e-05    1.752e-02    1.558e-08
-6.600e-01      1.493e-05    1.414e-02    1.014e-08
-6.500e-01      1.170e-05    1.134e-02    7.513e-09
-6.400e-01      8.466e-06    9.268e-03    4.889e-09
-6.300e-01      6.633e-06    7.419e-03    3.625e-09
-6.200e-01      4.801e-06    6.041e-03    2.361e-09
-6.100e-01      3.762e-06    4.869e-03    1.751e-09
-6.000e-01      2.723e-06    3.929e-03    1.142e-09
-5.900e-01      2.133e-06    3.187e-03    8.486e-10
-5.800e-01      1.544e-06    2.554e-03    5.550e-10
-5.700e-01      1.210e-06    2.082e-03    4.134e-10
-5.600e-01      8.756e-07    1.661e-03    2.718e-10
-5.500e-01      6.861e-07    1.360e-03    2.035e-10
-5.400e-01      4.966e-07    1.081e-03    1.352e-10
-5.300e-01      3.891e-07    8.872e-04    1.021e-10
-5.200e-01      2.816e-07    7.036e-04    6.910e-11
-5.100e-01      2.207e-07    5.788e-04    5.308e-11
-5.000e-01      1.597e-07    4.583e-04    3.706e-11
-4.900e-01      1.252e-07    3.775e-04    2.924e-11
-4.800e-01      9.061e-08    2.986e-04    2.141e-11
-4.700e-01      7.101e-08    2.462e-04    1.754e-11
-4.600e-01      5.141e-08    1.946e-04    1.367e-11
-4.500e-01      4.029e-08    1.605e-04    1.143e-11
-4.400e-01      2.917e-08    1.268e-04    9.194e-12
-4.300e-01      2.287e-08    1.047e-04    8.293e-12
-4.200e-01      1.656e-08    8.269e-05    7.393e-12
-4.100e-01      1.299e-08    6.827e-05    6.866e-12
-4.000e-01      9.413e-09    5.391e-05    6.340e-12
-3.900e-01      7.384e-09    4.451e-05    5.995e-12
-3.800e-01      5.356e-09    3.514e-05    5.651e-12
-3.700e-01      4.205e-09    2.902e-05    5.397e-12
-3.600e-01      3.054e-09    2.291e-05    5.143e-12
-3.500e-01      2.401e-09    1.892e-05    4.934e-12
-3.400e-01      1.748e-09    1.494e-05    4.725e-12
-3.300e-01      1.377e-09    1.233e-05    4.541e-12
-3.200e-01      1.006e-09    9.735e-06    4.356e-12
-3.100e-01      7.946e-10    8.040e-06    4.186e-12
-3.000e-01      5.837e-10    6.345e-06    4.017e-12
-2.900e-01      4.635e-10    5.239e-06    3.855e-12
-2.800e-01      3.434e-10    4.134e-06    3.693e-12
-2.700e-01      2.747e-10    3.413e-06    3.538e-12
-2.600e-01      2.061e-10    2.692e-06    3.383e-12
-2.500e-01      1.666e-10    2.222e-06    3.233e-12
-2.400e-01      1.272e-10    1.752e-06    3.082e-12
-2.300e-01      1.043e-10    1.445e-06    2.936e-12
-2.200e-01      8.142e-11    1.139e-06    2.790e-12
-2.100e-01      6.794e-11    9.390e-07    2.649e-12
-2.000e-01      5.446e-11    7.392e-07    2.507e-12
-1.900e-01      4.633e-11    6.088e-07    2.368e-12
-1.800e-01      3.819e-11    4.785e-07    2.230e-12
-1.700e-01      3.309e-11    3.935e-07    2.095e-12
-1.600e-01      2.799e-11    3.085e-07    1.960e-12
-1.500e-01      2.428e-11    2.531e-07    1.828e-12
-1.400e-01      2.058e-11    1.976e-07    1.696e-12
-1.300e-01      1.833e-11    1.615e-07    1.567e-12
-1.200e-01      1.608e-11    1.253e-07    1.439e-12
-1.100e-01      1.433e-11    1.017e-07    1.313e-12
-1.000e-01      1.258e-11    7.816e-08    1.187e-12
-9.000e-02      1.112e-11    6.278e-08    1.064e-12
-8.000e-02      9.655e-12    4.739e-08    9.410e-13
-7.000e-02      8.355e-12    3.735e-08    8.206e-13
-6.000e-02      7.055e-12    2.730e-08    7.001e-13
-5.000e-02      5.844e-12    2.074e-08    5.815e-13
-4.000e-02      4.634e-12    1.419e-08    4.630e-13
-3.000e-02      3.469e-12    9.899e-09    3.465e-13
-2.000e-02      2.303e-12    5.612e-09    2.300e-13
-1.000e-02      1.152e-12    2.806e-09    1.150e-13
0.000e+00       0.000e+00    0.000e+00    0.000e+00
|
[End]
