* reference buffer of 10 ohm and 10 MHz (160 nH) into the integrator's 100 pF at the pin, then 5 ohm
* of routing to the column; the deck defines vref_source
rvref_output vref_source vref_inner 10
lvref_output vref_inner vref_pin 160n
xvref_pin vref_pin 0 cap_cmim w=258u l=258u
rvref_route vref_pin vref 5
