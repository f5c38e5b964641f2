* test inputs held low through 1 kOhm
vtclk tclk_src 0 0
rtclk tclk_src tclk 1k
vtdi tdi_src 0 0
rtdi tdi_src tdi 1k
