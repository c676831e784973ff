* adpole arc deck, @CELL@ at corner @CORNER@, input A into a load on @OUTPUT@
.lib @MODELS@ @SECTION@
.temp @TEMP@
.include @CELLS@

* supplies from the corner's @RAILS_FROM@
@SUPPLIES@

* grid point: rail-to-rail ramp times of each input edge and the output load
.param ramp_rise=@RAMP_RISE@ ramp_fall=@RAMP_FALL@ load=@LOAD@
.param start=@START@ half=@HALF@ tstop=@TSTOP@ swing=@SWING@

* input A rises at start and falls one half period later
VIN a 0 PWL(0 0 {start} 0 {start+ramp_rise} @SWING@ {start+half} @SWING@ {start+half+ramp_fall} 0)
XDUT @CONNECTION@ @CELL@

* the load current is read through a 0 V source for the output current vectors
VLOAD out load 0
CLOAD load 0 {load}

@OPTIONS@
@ANALYSIS@
.end
