form = "equation 11 with NF(T) kT/q for kT/q at a PTAT current: VBE = (NF(T) / NF0) (Vg0 (1 - T/T0) + VBE0 T/T0) + (m - 1) NF(T) (kT/q) ln(T0/T), NF(T) = NF0 (1 + nf_tc (T - T0)) from ΔVBE / ((kT/q) ln 8)"
i0_a = 9.02467347e-08    # bias.current_a / array.k of designs/bgr.toml
t0_k = 300.15
ratio = 8
points = 35

[corner.tt]
hbt = "typ"
vg0_v = 1.064551
m = 2.1736
vbe0_v = 0.6017058
nf0 = 1.023309
nf_tc_per_k = 1.7309e-04
e0_v = 1.09561    # equation 15, Vg0 + (m - 1) NF0 kT0/q
e0_nf_tc_v = 1.04150    # zero slope at T0 with NF(T), e0_v / (1 + nf_tc_per_k T0)
vbe_residual_max_mv = 0.0132
vbe_residual_rms_mv = 0.0031
dvbe_residual_max_uv = 128.49
dvbe_residual_rms_uv = 28.50

[corner.ss_cold]
hbt = "wcs"
vg0_v = 1.064547
m = 2.1743
vbe0_v = 0.6096749
nf0 = 1.023328
nf_tc_per_k = 1.7309e-04
e0_v = 1.09563    # equation 15, Vg0 + (m - 1) NF0 kT0/q
e0_nf_tc_v = 1.04152    # zero slope at T0 with NF(T), e0_v / (1 + nf_tc_per_k T0)
vbe_residual_max_mv = 0.0132
vbe_residual_rms_mv = 0.0031
dvbe_residual_max_uv = 128.62
dvbe_residual_rms_uv = 28.53

[corner.ff_hot]
hbt = "bcs"
vg0_v = 1.064557
m = 2.1730
vbe0_v = 0.5955890
nf0 = 1.023293
nf_tc_per_k = 1.7309e-04
e0_v = 1.09560    # equation 15, Vg0 + (m - 1) NF0 kT0/q
e0_nf_tc_v = 1.04149    # zero slope at T0 with NF(T), e0_v / (1 + nf_tc_per_k T0)
vbe_residual_max_mv = 0.0132
vbe_residual_rms_mv = 0.0031
dvbe_residual_max_uv = 128.34
dvbe_residual_rms_uv = 28.47
