gds read build/gds/kasbb_ota.gds
load kasbb_ota
select top cell

# pins in the order of the schematic's port list
port makeall
set index 1
foreach {name class use} {
  inp input signal  inn input signal  outp output signal  outn output signal
  sensep input signal  sensen input signal  vcm input signal  ib inout signal
  vdd inout power  vss inout ground
} {
  port $name index $index
  port $name class $class
  port $name use $use
  incr index
}

lef write build/lef/kasbb_ota.lef
quit -noprompt
