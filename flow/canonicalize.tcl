# Yosys, after the sources are read
# We drop dont_touch from the kit cells instantiated in the RTL (the sampler
# and the line clocks' gates) and rely on keep. OpenROAD's Verilog reader
# stops at dont_touch = "true" (error "stoi"), and with the value 1 the clock
# tree builder may not connect the sampler's clock (ODB-0370). The timing
# script checks that the sampler is still a dfxtp_1 after routing.
setattr -unset dont_touch */a:dont_touch
