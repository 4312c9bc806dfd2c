* column 1 read through the bus into the sampler, as in the column check, and a second sampler
* that measures its own capacitance

.include readout.inc

* a second sampler, clamp open, its output on a ramp of 1 V/us and its input held at the far level
vsampling_ramp sampling_ramp 0 pwl(0 1.5 1u 2.5)
rsampling_ramp sampling_ramp sampling_out 50
vsampling_far sampling_far_src 0 2.0
rsampling_far sampling_far_src sampling_far 50
vsampling_clamp sampling_clamp_src 0 2.0
rsampling_clamp sampling_clamp_src sampling_clamp 50
xsampling sampling_far sampling_out sampling_clamp avss avdd avdd avss cds
