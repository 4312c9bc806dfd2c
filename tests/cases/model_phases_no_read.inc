* sequencer lines, a cut-down copy for the model's parser
.param hi={vlogic}
vinprst_o inprst_o_src 0 pwl(0n 0 3891n 0 3892n {hi} 4091n {hi} 4092n 0 4491n 0 4492n {hi} 4691n {hi} 4692n 0)
vrdrst_o rdrst_o_src 0 pwl(0n 0 4091n 0 4092n {hi} 4491n {hi} 4492n 0)
vrdsig_o rdsig_o_src 0 pwl(0n 0 4491n 0 4492n {hi} 4691n {hi} 4692n 0)
vclamp clamp_src 0 pwl(0n 0 4291n 0 4292n {hi} 4491n {hi} 4492n 0)
vovalid ovalid_src 0 pwl(0n 0 4591n 0 4592n {hi} 4691n {hi} 4692n 0)
vsamp_so samp_so_src 0 pwl(0n 0 1451n 0 1452n {hi} 2051n {hi} 2052n 0)
vpga pga 0 pwl(0n 2.2 1271n 2.2 1291n 1.2)
