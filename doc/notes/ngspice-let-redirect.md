# Settle limits read as output redirects

The first settle checks of the offset and dump_skew testbenches set each node's limit with `let limit_mv = 0.1 + 0.9*(count > 4)`. ngspice's control language reads `>` in a `let` as an output redirect, so the limit was never defined, the comparison after it warned that the vector was missing, and signoff voided every run ("ambiguous output redirect" in the offset runs, "RHS invalid" in the dump_skew runs). The moves those runs printed were all below the intended limits, but no run counted.

The limits now use `gt`, which the control language reads as a comparison, and both testbenches ran at ss_cold with every node checked. `>` stays safe inside an `if`, where the earlier checks use it.
