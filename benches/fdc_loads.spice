* decimator input registers and wire
cload_a0 fdc_a0 0 4f
cload_a1 fdc_a1 0 4f
cload_a2 fdc_a2 0 4f
cload_a3 fdc_a3 0 4f
cload_a4 fdc_a4 0 4f
cload_b0 fdc_b0 0 4f
cload_b1 fdc_b1 0 4f
cload_b2 fdc_b2 0 4f
cload_b3 fdc_b3 0 4f
cload_b4 fdc_b4 0 4f
