Long filter switches shift the output at ff_hot
===============================================

The first jt_filter used NMOS switches 1 um long (0.5 um for the first-section bypass),
chosen for low leakage in hold. At ff_hot the DC output then sat 12 mV above P in fast
mode and 25 mV above it in slow mode, where the 80 MOhm second section turns a small
current into a large error. Switches 0.3 um long still gave 1.5 to 3.5 mV.

With every switch at the minimum length of 0.13 um the difference is at most 0.12 mV at
every corner. The two first-section switches are 0.5 um wide to keep their on resistance
low against R_L at ss_cold. The leakage of the open hold switches has not been
characterized yet.
