# signal wire per µm, saved as Latin-1, which is not UTF-8
set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01
set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01
