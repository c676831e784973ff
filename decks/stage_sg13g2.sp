* adpole stage @STAGE@, @CELL@ driving @CASE@, corner @CORNER@
@HEADER@
.include @CELLS@
@MODELS@

.param w_Metal2=0 w_Metal3=0 w_Metal4=0 t_Metal2=0 t_Metal3=0 t_Metal4=0

* supplies from the voltage of the corner's operating_conditions
VVDD vdd 0 @VDD@
VVSS vss 0 0

* input ramp, rising then falling, shared by every copy of the stage
VIN in 0 PWL(0 0 @RISE_START@ 0 @RISE_END@ @SWING@ @FALL_START@ @SWING@ @FALL_END@ 0)

@COPIES@

.save @SAVE@
@OPTIONS@
@ANALYSIS@
.end
