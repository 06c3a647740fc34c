* serial port idle
vsclk sclk 0 0
vcsn csn 0 {vdd}
vsdi sdi 0 0
