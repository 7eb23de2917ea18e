# jelly-strobe macro abstract

load jelly_strobe
puts "lef: writing jelly_strobe.lef"

# Mark the supplies and directions of the ports
# The port command needs a box in the cell, even when it names the port.
select top cell
foreach {name class use} {
    VDDA inout power
    VSSA inout ground
    VRAIL input analog
    VTEST input analog
    VBIAS input analog
    IBIAS input analog
    TEST_SEL input signal
    STROBE input signal
    CMP_CLK input signal
    VREF input analog
    HOLD_OUT output analog
    CMP_OUT output signal
} {
    port $name class $class
    port $name use $use
}

# Write the pins on their metal and cover the rest as obstruction
property LEFclass BLOCK
lef write jelly_strobe -hide

quit -noprompt
