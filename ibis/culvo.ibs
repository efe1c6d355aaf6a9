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
1.300e+00      -3.464e-10   -4.518e-08   -5.397e-13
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
-4.000e-02      2.335e-10    5.325e-08    1.355e-12
-3.000e-02      1.540e-10    3.658e-08    9.363e-13
-2.000e-02      7.458e-11    1.991e-08    5.171e-13
-1.000e-02      3.729e-11    9.954e-09    2.586e-13
0.000e+00       0.000e+00    0.000e+00    0.000e+00
|
[Ramp]
R_load = 5.000e+01
| variable  typ                  min                  max
dV/dt_r     6.168e-01/1.036e-10  5.434e-01/1.463e-10  7.014e-01/7.349e-11
dV/dt_f     6.398e-01/1.637e-10  4.951e-01/1.839e-10  8.343e-01/1.189e-10
|
[Rising Waveform]
R_fixture = 5.000e+01
V_fixture = 0.000e+00
V_fixture_min = 0.000e+00
V_fixture_max = 0.000e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.992e-07    4.169e-06    3.153e-08
2.150e-10      -2.594e-06   -9.258e-06    8.740e-05
2.228e-10       5.979e-06   -2.258e-05    1.309e-04
2.306e-10       1.190e-05   -3.222e-05    1.867e-04
2.384e-10       1.805e-05   -3.603e-05    2.638e-04
2.462e-10       2.700e-05   -3.268e-05    3.389e-04
2.540e-10       4.091e-05   -2.341e-05    1.837e-04
2.618e-10       6.173e-05   -1.206e-05   -7.428e-04
2.696e-10       9.305e-05   -1.368e-06   -2.156e-03
2.774e-10       1.347e-04    7.315e-06   -4.092e-03
2.852e-10       1.823e-04    1.419e-05   -7.104e-03
2.930e-10       2.440e-04    1.984e-05   -9.180e-03
3.008e-10       3.193e-04    2.510e-05   -1.302e-02
3.086e-10       3.920e-04    3.075e-05   -1.843e-02
3.163e-10       4.137e-04    3.739e-05   -2.269e-02
3.241e-10       1.765e-04    4.572e-05   -2.187e-02
3.319e-10      -4.974e-04    5.558e-05   -1.173e-03
3.397e-10      -1.617e-03    7.000e-05    3.659e-02
3.475e-10      -3.146e-03    9.065e-05    8.798e-02
3.553e-10      -5.286e-03    1.197e-04    1.500e-01
3.631e-10      -7.927e-03    1.538e-04    2.169e-01
3.709e-10      -9.338e-03    1.893e-04    2.849e-01
3.787e-10      -1.184e-02    2.278e-04    3.547e-01
3.865e-10      -1.652e-02    2.681e-04    4.295e-01
3.943e-10      -2.068e-02    3.105e-04    5.096e-01
4.021e-10      -2.250e-02    3.509e-04    5.910e-01
4.099e-10      -1.835e-02    3.576e-04    6.704e-01
4.177e-10      -2.161e-03    2.482e-04    7.474e-01
4.255e-10       2.425e-02   -8.511e-05    8.214e-01
4.333e-10       5.830e-02   -6.588e-04    8.909e-01
4.411e-10       9.778e-02   -1.524e-03    9.561e-01
4.489e-10       1.403e-01   -2.613e-03    1.017e+00
4.567e-10       1.843e-01   -3.946e-03    1.069e+00
4.645e-10       2.291e-01   -5.596e-03    1.108e+00
4.723e-10       2.747e-01   -7.134e-03    1.133e+00
4.801e-10       3.215e-01   -8.036e-03    1.147e+00
4.879e-10       3.703e-01   -9.509e-03    1.155e+00
4.957e-10       4.209e-01   -1.186e-02    1.160e+00
5.034e-10       4.718e-01   -1.479e-02    1.162e+00
5.112e-10       5.233e-01   -1.703e-02    1.164e+00
5.190e-10       5.741e-01   -1.607e-02    1.165e+00
5.268e-10       6.234e-01   -1.087e-02    1.166e+00
5.346e-10       6.701e-01   -1.106e-03    1.166e+00
5.424e-10       7.136e-01    1.394e-02    1.167e+00
5.502e-10       7.543e-01    3.454e-02    1.167e+00
5.580e-10       7.931e-01    5.903e-02    1.167e+00
5.658e-10       8.310e-01    8.629e-02    1.167e+00
5.736e-10       8.682e-01    1.155e-01    1.167e+00
5.814e-10       9.039e-01    1.460e-01    1.168e+00
5.892e-10       9.358e-01    1.774e-01    1.168e+00
5.970e-10       9.619e-01    2.094e-01    1.168e+00
6.048e-10       9.816e-01    2.418e-01    1.168e+00
6.126e-10       9.956e-01    2.746e-01    1.168e+00
6.204e-10       1.005e+00    3.076e-01    1.168e+00
6.282e-10       1.012e+00    3.406e-01    1.168e+00
6.360e-10       1.016e+00    3.734e-01    1.168e+00
6.438e-10       1.019e+00    4.059e-01    1.168e+00
6.516e-10       1.021e+00    4.380e-01    1.168e+00
6.594e-10       1.023e+00    4.698e-01    1.168e+00
6.672e-10       1.024e+00    5.013e-01    1.168e+00
6.750e-10       1.024e+00    5.323e-01    1.168e+00
6.828e-10       1.025e+00    5.624e-01    1.168e+00
6.906e-10       1.025e+00    5.910e-01    1.168e+00
6.983e-10       1.026e+00    6.172e-01    1.168e+00
7.061e-10       1.026e+00    6.416e-01    1.168e+00
7.139e-10       1.026e+00    6.642e-01    1.168e+00
7.217e-10       1.026e+00    6.855e-01    1.168e+00
7.295e-10       1.026e+00    7.063e-01    1.168e+00
7.373e-10       1.026e+00    7.269e-01    1.168e+00
7.451e-10       1.027e+00    7.477e-01    1.168e+00
7.529e-10       1.027e+00    7.686e-01    1.168e+00
7.607e-10       1.027e+00    7.894e-01    1.169e+00
7.685e-10       1.027e+00    8.093e-01    1.169e+00
7.763e-10       1.027e+00    8.275e-01    1.169e+00
7.841e-10       1.027e+00    8.433e-01    1.169e+00
7.919e-10       1.027e+00    8.566e-01    1.169e+00
7.997e-10       1.027e+00    8.673e-01    1.169e+00
8.075e-10       1.027e+00    8.757e-01    1.169e+00
8.153e-10       1.027e+00    8.823e-01    1.169e+00
8.231e-10       1.027e+00    8.873e-01    1.169e+00
8.309e-10       1.027e+00    8.912e-01    1.169e+00
8.387e-10       1.027e+00    8.941e-01    1.169e+00
8.465e-10       1.027e+00    8.964e-01    1.169e+00
8.543e-10       1.027e+00    8.981e-01    1.169e+00
8.621e-10       1.027e+00    8.995e-01    1.169e+00
8.699e-10       1.027e+00    9.005e-01    1.169e+00
8.777e-10       1.027e+00    9.013e-01    1.169e+00
8.854e-10       1.027e+00    9.020e-01    1.169e+00
8.932e-10       1.027e+00    9.025e-01    1.169e+00
9.010e-10       1.028e+00    9.029e-01    1.169e+00
9.088e-10       1.028e+00    9.033e-01    1.169e+00
9.166e-10       1.028e+00    9.035e-01    1.169e+00
9.244e-10       1.028e+00    9.038e-01    1.169e+00
9.322e-10       1.028e+00    9.040e-01    1.169e+00
9.400e-10       1.028e+00    9.041e-01    1.169e+00
9.478e-10       1.028e+00    9.043e-01    1.169e+00
9.556e-10       1.028e+00    9.044e-01    1.169e+00
9.634e-10       1.028e+00    9.045e-01    1.169e+00
9.712e-10       1.028e+00    9.046e-01    1.169e+00
9.790e-10       1.028e+00    9.047e-01    1.169e+00
|
[Rising Waveform]
R_fixture = 5.000e+01
V_fixture = 1.800e+00
V_fixture_min = 1.710e+00
V_fixture_max = 1.890e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       7.337e-01    8.848e-01    4.996e-01
2.150e-10       7.352e-01    8.846e-01    4.998e-01
2.228e-10       7.353e-01    8.847e-01    4.990e-01
2.306e-10       7.354e-01    8.849e-01    4.977e-01
2.384e-10       7.353e-01    8.852e-01    4.959e-01
2.462e-10       7.352e-01    8.855e-01    4.935e-01
2.540e-10       7.350e-01    8.857e-01    4.905e-01
2.618e-10       7.346e-01    8.860e-01    4.896e-01
2.696e-10       7.341e-01    8.862e-01    4.985e-01
2.774e-10       7.332e-01    8.863e-01    5.270e-01
2.852e-10       7.320e-01    8.863e-01    5.799e-01
2.930e-10       7.304e-01    8.863e-01    6.518e-01
3.008e-10       7.281e-01    8.862e-01    7.660e-01
3.086e-10       7.253e-01    8.861e-01    9.211e-01
3.163e-10       7.218e-01    8.859e-01    1.108e+00
3.241e-10       7.183e-01    8.857e-01    1.321e+00
3.319e-10       7.170e-01    8.854e-01    1.512e+00
3.397e-10       7.222e-01    8.850e-01    1.660e+00
3.475e-10       7.391e-01    8.845e-01    1.752e+00
3.553e-10       7.719e-01    8.838e-01    1.805e+00
3.631e-10       8.151e-01    8.830e-01    1.833e+00
3.709e-10       8.685e-01    8.819e-01    1.850e+00
3.787e-10       9.445e-01    8.805e-01    1.858e+00
3.865e-10       1.048e+00    8.789e-01    1.862e+00
3.943e-10       1.175e+00    8.769e-01    1.865e+00
4.021e-10       1.327e+00    8.746e-01    1.869e+00
4.099e-10       1.470e+00    8.719e-01    1.872e+00
4.177e-10       1.579e+00    8.694e-01    1.873e+00
4.255e-10       1.655e+00    8.679e-01    1.875e+00
4.333e-10       1.704e+00    8.692e-01    1.878e+00
4.411e-10       1.734e+00    8.751e-01    1.880e+00
4.489e-10       1.752e+00    8.882e-01    1.881e+00
4.567e-10       1.763e+00    9.098e-01    1.883e+00
4.645e-10       1.770e+00    9.387e-01    1.885e+00
4.723e-10       1.775e+00    9.685e-01    1.887e+00
4.801e-10       1.777e+00    1.003e+00    1.888e+00
4.879e-10       1.779e+00    1.050e+00    1.889e+00
4.957e-10       1.780e+00    1.113e+00    1.889e+00
5.034e-10       1.782e+00    1.194e+00    1.889e+00
5.112e-10       1.784e+00    1.284e+00    1.889e+00
5.190e-10       1.785e+00    1.373e+00    1.889e+00
5.268e-10       1.786e+00    1.457e+00    1.889e+00
5.346e-10       1.787e+00    1.531e+00    1.890e+00
5.424e-10       1.788e+00    1.585e+00    1.890e+00
5.502e-10       1.789e+00    1.621e+00    1.890e+00
5.580e-10       1.790e+00    1.646e+00    1.890e+00
5.658e-10       1.791e+00    1.662e+00    1.890e+00
5.736e-10       1.792e+00    1.672e+00    1.890e+00
5.814e-10       1.793e+00    1.679e+00    1.890e+00
5.892e-10       1.794e+00    1.684e+00    1.890e+00
5.970e-10       1.796e+00    1.688e+00    1.890e+00
6.048e-10       1.797e+00    1.690e+00    1.890e+00
6.126e-10       1.797e+00    1.691e+00    1.890e+00
6.204e-10       1.798e+00    1.693e+00    1.890e+00
6.282e-10       1.798e+00    1.694e+00    1.890e+00
6.360e-10       1.799e+00    1.695e+00    1.890e+00
6.438e-10       1.799e+00    1.696e+00    1.890e+00
6.516e-10       1.799e+00    1.697e+00    1.890e+00
6.594e-10       1.799e+00    1.698e+00    1.890e+00
6.672e-10       1.799e+00    1.698e+00    1.890e+00
6.750e-10       1.799e+00    1.699e+00    1.890e+00
6.828e-10       1.800e+00    1.700e+00    1.890e+00
6.906e-10       1.800e+00    1.700e+00    1.890e+00
6.983e-10       1.800e+00    1.701e+00    1.890e+00
7.061e-10       1.800e+00    1.701e+00    1.890e+00
7.139e-10       1.800e+00    1.701e+00    1.890e+00
7.217e-10       1.800e+00    1.702e+00    1.890e+00
7.295e-10       1.800e+00    1.702e+00    1.890e+00
7.373e-10       1.800e+00    1.703e+00    1.890e+00
7.451e-10       1.800e+00    1.703e+00    1.890e+00
7.529e-10       1.800e+00    1.704e+00    1.890e+00
7.607e-10       1.800e+00    1.704e+00    1.890e+00
7.685e-10       1.800e+00    1.705e+00    1.890e+00
7.763e-10       1.800e+00    1.705e+00    1.890e+00
7.841e-10       1.800e+00    1.706e+00    1.890e+00
7.919e-10       1.800e+00    1.706e+00    1.890e+00
7.997e-10       1.800e+00    1.707e+00    1.890e+00
8.075e-10       1.800e+00    1.708e+00    1.890e+00
8.153e-10       1.800e+00    1.708e+00    1.890e+00
8.231e-10       1.800e+00    1.708e+00    1.890e+00
8.309e-10       1.800e+00    1.709e+00    1.890e+00
8.387e-10       1.800e+00    1.709e+00    1.890e+00
8.465e-10       1.800e+00    1.709e+00    1.890e+00
8.543e-10       1.800e+00    1.709e+00    1.890e+00
8.621e-10       1.800e+00    1.709e+00    1.890e+00
8.699e-10       1.800e+00    1.709e+00    1.890e+00
8.777e-10       1.800e+00    1.709e+00    1.890e+00
8.854e-10       1.800e+00    1.709e+00    1.890e+00
8.932e-10       1.800e+00    1.709e+00    1.890e+00
9.010e-10       1.800e+00    1.709e+00    1.890e+00
9.088e-10       1.800e+00    1.710e+00    1.890e+00
9.166e-10       1.800e+00    1.710e+00    1.890e+00
9.244e-10       1.800e+00    1.710e+00    1.890e+00
9.322e-10       1.800e+00    1.710e+00    1.890e+00
9.400e-10       1.800e+00    1.710e+00    1.890e+00
9.478e-10       1.800e+00    1.710e+00    1.890e+00
9.556e-10       1.800e+00    1.710e+00    1.890e+00
9.634e-10       1.800e+00    1.710e+00    1.890e+00
9.712e-10       1.800e+00    1.710e+00    1.890e+00
9.790e-10       1.800e+00    1.710e+00    1.890e+00
|
[Falling Waveform]
R_fixture = 5.000e+01
V_fixture = 0.000e+00
V_fixture_min = 0.000e+00
V_fixture_max = 0.000e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.028e+00    9.057e-01    1.169e+00
2.540e-10       1.028e+00    9.052e-01    1.170e+00
2.623e-10       1.028e+00    9.051e-01    1.170e+00
2.706e-10       1.028e+00    9.050e-01    1.171e+00
2.789e-10       1.028e+00    9.050e-01    1.172e+00
2.871e-10       1.028e+00    9.050e-01    1.175e+00
2.954e-10       1.028e+00    9.051e-01    1.177e+00
3.037e-10       1.028e+00    9.051e-01    1.175e+00
3.120e-10       1.029e+00    9.052e-01    1.153e+00
3.203e-10       1.029e+00    9.052e-01    1.109e+00
3.286e-10       1.030e+00    9.053e-01    1.035e+00
3.369e-10       1.031e+00    9.054e-01    9.378e-01
3.451e-10       1.033e+00    9.056e-01    8.282e-01
3.534e-10       1.035e+00    9.057e-01    6.851e-01
3.617e-10       1.037e+00    9.059e-01    5.078e-01
3.700e-10       1.037e+00    9.061e-01    3.186e-01
3.783e-10       1.028e+00    9.063e-01    1.573e-01
3.866e-10       1.006e+00    9.066e-01    6.674e-02
3.949e-10       9.670e-01    9.070e-01    2.779e-02
4.031e-10       9.113e-01    9.075e-01    1.256e-02
4.114e-10       8.435e-01    9.082e-01    6.282e-03
4.197e-10       7.697e-01    9.092e-01    3.769e-03
4.280e-10       6.839e-01    9.104e-01    2.770e-03
4.363e-10       5.781e-01    9.117e-01    2.375e-03
4.446e-10       4.568e-01    9.130e-01    2.197e-03
4.529e-10       3.300e-01    9.137e-01    2.259e-03
4.611e-10       2.175e-01    9.121e-01    2.354e-03
4.694e-10       1.321e-01    9.051e-01    2.146e-03
4.777e-10       7.616e-02    8.914e-01    1.845e-03
4.860e-10       4.328e-02    8.705e-01    1.555e-03
4.943e-10       2.480e-02    8.412e-01    1.280e-03
5.026e-10       1.440e-02    8.031e-01    1.030e-03
5.109e-10       8.668e-03    7.574e-01    8.141e-04
5.191e-10       5.602e-03    7.064e-01    6.348e-04
5.274e-10       3.934e-03    6.496e-01    4.863e-04
5.357e-10       3.084e-03    5.869e-01    3.674e-04
5.440e-10       2.679e-03    5.171e-01    2.743e-04
5.523e-10       2.514e-03    4.411e-01    2.030e-04
5.606e-10       2.556e-03    3.622e-01    1.491e-04
5.689e-10       2.661e-03    2.854e-01    1.089e-04
5.771e-10       2.621e-03    2.166e-01    7.952e-05
5.854e-10       2.440e-03    1.578e-01    5.768e-05
5.937e-10       2.188e-03    1.108e-01    4.174e-05
6.020e-10       1.903e-03    7.524e-02    3.015e-05
6.103e-10       1.611e-03    5.029e-02    2.176e-05
6.186e-10       1.338e-03    3.341e-02    1.569e-05
6.269e-10       1.096e-03    2.207e-02    1.131e-05
6.351e-10       8.894e-04    1.469e-02    8.179e-06
6.434e-10       7.126e-04    9.885e-03    5.893e-06
6.517e-10       5.657e-04    6.835e-03    4.246e-06
6.600e-10       4.456e-04    4.909e-03    3.060e-06
6.683e-10       3.487e-04    3.719e-03    2.207e-06
6.766e-10       2.714e-04    3.019e-03    1.593e-06
6.849e-10       2.102e-04    2.631e-03    1.152e-06
6.931e-10       1.628e-04    2.457e-03    8.383e-07
7.014e-10       1.254e-04    2.429e-03    6.097e-07
7.097e-10       9.630e-05    2.475e-03    4.455e-07
7.180e-10       7.385e-05    2.511e-03    3.277e-07
7.263e-10       5.659e-05    2.481e-03    2.434e-07
7.346e-10       4.332e-05    2.380e-03    1.830e-07
7.429e-10       3.315e-05    2.220e-03    1.399e-07
7.511e-10       2.544e-05    2.017e-03    1.094e-07
7.594e-10       1.947e-05    1.787e-03    8.748e-08
7.677e-10       1.490e-05    1.554e-03    7.192e-08
7.760e-10       1.141e-05    1.334e-03    6.094e-08
7.843e-10       8.749e-06    1.131e-03    5.325e-08
7.926e-10       6.717e-06    9.509e-04    4.788e-08
8.009e-10       5.167e-06    7.928e-04    4.417e-08
8.091e-10       3.997e-06    6.581e-04    4.166e-08
8.174e-10       3.092e-06    5.419e-04    3.995e-08
8.257e-10       2.402e-06    4.440e-04    3.881e-08
8.340e-10       1.876e-06    3.623e-04    3.808e-08
8.423e-10       1.475e-06    2.947e-04    3.762e-08
8.506e-10       1.170e-06    2.391e-04    3.735e-08
8.589e-10       9.372e-07    1.937e-04    3.720e-08
8.671e-10       7.618e-07    1.571e-04    3.713e-08
8.754e-10       6.265e-07    1.271e-04    3.710e-08
8.837e-10       5.235e-07    1.028e-04    3.710e-08
8.920e-10       4.451e-07    8.319e-05    3.710e-08
9.003e-10       3.857e-07    6.745e-05    3.711e-08
9.086e-10       3.405e-07    5.481e-05    3.711e-08
9.169e-10       3.063e-07    4.467e-05    3.710e-08
9.251e-10       2.806e-07    3.664e-05    3.709e-08
9.334e-10       2.610e-07    3.012e-05    3.705e-08
9.417e-10       2.462e-07    2.491e-05    3.701e-08
9.500e-10       2.351e-07    2.074e-05    3.696e-08
9.583e-10       2.268e-07    1.740e-05    3.689e-08
9.666e-10       2.206e-07    1.474e-05    3.681e-08
9.749e-10       2.160e-07    1.261e-05    3.673e-08
9.831e-10       2.126e-07    1.093e-05    3.664e-08
9.914e-10       2.102e-07    9.570e-06    3.654e-08
9.997e-10       2.084e-07    8.482e-06    3.643e-08
1.008e-09       2.071e-07    7.613e-06    3.632e-08
1.016e-09       2.063e-07    6.919e-06    3.621e-08
1.025e-09       2.057e-07    6.365e-06    3.609e-08
1.033e-09       2.053e-07    5.922e-06    3.598e-08
1.041e-09       2.051e-07    5.572e-06    3.586e-08
1.049e-09       2.050e-07    5.289e-06    3.574e-08
1.058e-09       2.049e-07    5.063e-06    3.561e-08
1.066e-09       2.049e-07    4.882e-06    3.549e-08
|
[Falling Waveform]
R_fixture = 5.000e+01
V_fixture = 1.800e+00
V_fixture_min = 1.710e+00
V_fixture_max = 1.890e+00
| time        V(typ)       V(min)       V(max)
0.000e+00       1.800e+00    1.710e+00    1.890e+00
2.540e-10       1.800e+00    1.710e+00    1.890e+00
2.623e-10       1.800e+00    1.710e+00    1.890e+00
2.706e-10       1.800e+00    1.710e+00    1.890e+00
2.789e-10       1.800e+00    1.710e+00    1.890e+00
2.871e-10       1.800e+00    1.710e+00    1.891e+00
2.954e-10       1.800e+00    1.710e+00    1.891e+00
3.037e-10       1.800e+00    1.710e+00    1.889e+00
3.120e-10       1.800e+00    1.710e+00    1.876e+00
3.203e-10       1.800e+00    1.710e+00    1.863e+00
3.286e-10       1.800e+00    1.710e+00    1.852e+00
3.369e-10       1.800e+00    1.710e+00    1.832e+00
3.451e-10       1.800e+00    1.710e+00    1.792e+00
3.534e-10       1.801e+00    1.710e+00    1.734e+00
3.617e-10       1.801e+00    1.710e+00    1.660e+00
3.700e-10       1.800e+00    1.710e+00    1.556e+00
3.783e-10       1.796e+00    1.710e+00    1.439e+00
3.866e-10       1.789e+00    1.710e+00    1.340e+00
3.949e-10       1.781e+00    1.710e+00    1.269e+00
4.031e-10       1.773e+00    1.710e+00    1.220e+00
4.114e-10       1.763e+00    1.710e+00    1.178e+00
4.197e-10       1.746e+00    1.710e+00    1.142e+00
4.280e-10       1.721e+00    1.710e+00    1.109e+00
4.363e-10       1.687e+00    1.711e+00    1.078e+00
4.446e-10       1.647e+00    1.711e+00    1.040e+00
4.529e-10       1.597e+00    1.711e+00    9.880e-01
4.611e-10       1.536e+00    1.710e+00    9.355e-01
4.694e-10       1.468e+00    1.707e+00    8.805e-01
4.777e-10       1.407e+00    1.701e+00    8.244e-01
4.860e-10       1.359e+00    1.696e+00    7.699e-01
4.943e-10       1.319e+00    1.690e+00    7.191e-01
5.026e-10       1.281e+00    1.685e+00    6.739e-01
5.109e-10       1.241e+00    1.679e+00    6.354e-01
5.191e-10       1.202e+00    1.670e+00    6.041e-01
5.274e-10       1.166e+00    1.658e+00    5.788e-01
5.357e-10       1.137e+00    1.641e+00    5.592e-01
5.440e-10       1.115e+00    1.621e+00    5.442e-01
5.523e-10       1.099e+00    1.599e+00    5.329e-01
5.606e-10       1.086e+00    1.575e+00    5.245e-01
5.689e-10       1.075e+00    1.548e+00    5.183e-01
5.771e-10       1.062e+00    1.518e+00    5.137e-01
5.854e-10       1.045e+00    1.483e+00    5.102e-01
5.937e-10       1.024e+00    1.447e+00    5.076e-01
6.020e-10       1.002e+00    1.411e+00    5.057e-01
6.103e-10       9.763e-01    1.379e+00    5.042e-01
6.186e-10       9.451e-01    1.351e+00    5.031e-01
6.269e-10       9.119e-01    1.324e+00    5.023e-01
6.351e-10       8.809e-01    1.297e+00    5.016e-01
6.434e-10       8.534e-01    1.270e+00    5.011e-01
6.517e-10       8.302e-01    1.243e+00    5.008e-01
6.600e-10       8.112e-01    1.219e+00    5.005e-01
6.683e-10       7.957e-01    1.196e+00    5.003e-01
6.766e-10       7.832e-01    1.177e+00    5.001e-01
6.849e-10       7.732e-01    1.160e+00    5.000e-01
6.931e-10       7.653e-01    1.146e+00    4.999e-01
7.014e-10       7.589e-01    1.134e+00    4.998e-01
7.097e-10       7.538e-01    1.124e+00    4.998e-01
7.180e-10       7.497e-01    1.115e+00    4.997e-01
7.263e-10       7.465e-01    1.103e+00    4.997e-01
7.346e-10       7.439e-01    1.089e+00    4.997e-01
7.429e-10       7.419e-01    1.072e+00    4.996e-01
7.511e-10       7.403e-01    1.055e+00    4.996e-01
7.594e-10       7.390e-01    1.039e+00    4.996e-01
7.677e-10       7.379e-01    1.024e+00    4.996e-01
7.760e-10       7.371e-01    1.012e+00    4.996e-01
7.843e-10       7.364e-01    1.001e+00    4.996e-01
7.926e-10       7.359e-01    9.921e-01    4.996e-01
8.009e-10       7.354e-01    9.845e-01    4.996e-01
8.091e-10       7.351e-01    9.780e-01    4.996e-01
8.174e-10       7.348e-01    9.723e-01    4.996e-01
8.257e-10       7.346e-01    9.670e-01    4.996e-01
8.340e-10       7.344e-01    9.617e-01    4.996e-01
8.423e-10       7.343e-01    9.558e-01    4.996e-01
8.506e-10       7.342e-01    9.491e-01    4.996e-01
8.589e-10       7.341e-01    9.419e-01    4.996e-01
8.671e-10       7.340e-01    9.346e-01    4.996e-01
8.754e-10       7.339e-01    9.275e-01    4.996e-01
8.837e-10       7.339e-01    9.208e-01    4.996e-01
8.920e-10       7.338e-01    9.149e-01    4.996e-01
9.003e-10       7.338e-01    9.098e-01    4.996e-01
9.086e-10       7.338e-01    9.055e-01    4.996e-01
9.169e-10       7.338e-01    9.018e-01    4.996e-01
9.251e-10       7.337e-01    8.988e-01    4.996e-01
9.334e-10       7.337e-01    8.963e-01    4.996e-01
9.417e-10       7.337e-01    8.943e-01    4.996e-01
9.500e-10       7.337e-01    8.926e-01    4.996e-01
9.583e-10       7.337e-01    8.912e-01    4.996e-01
9.666e-10       7.337e-01    8.900e-01    4.996e-01
9.749e-10       7.337e-01    8.891e-01    4.996e-01
9.831e-10       7.337e-01    8.884e-01    4.996e-01
9.914e-10       7.337e-01    8.877e-01    4.996e-01
9.997e-10       7.337e-01    8.872e-01    4.996e-01
1.008e-09       7.337e-01    8.868e-01    4.996e-01
1.016e-09       7.337e-01    8.864e-01    4.996e-01
1.025e-09       7.337e-01    8.861e-01    4.996e-01
1.033e-09       7.337e-01    8.859e-01    4.996e-01
1.041e-09       7.337e-01    8.857e-01    4.996e-01
1.049e-09       7.337e-01    8.855e-01    4.996e-01
1.058e-09       7.337e-01    8.854e-01    4.996e-01
1.066e-09       7.337e-01    8.853e-01    4.996e-01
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
