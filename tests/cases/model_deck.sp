lumba deck with a relative include
.include spice/lumba_amp.spice
.param vhold=0.75 vwake=1.2
.param tclk=31.25n
.model seq d_cosim(simulation="$ROOT/build/seq/lumba_seq_cosim.so")
.end
