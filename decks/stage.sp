* adpole stage @STAGE@, @CELL@ driving @CASE@, corner @CORNER@
@HEADER@
.include @CELLS@
@MODELS@

.param w_met2=0 w_met3=0 w_met4=0 t_met2=0 t_met3=0 t_met4=0

* supplies from the corner's voltage_map
VKAPWR kapwr 0 @KAPWR@
VVPWR vpwr 0 @VPWR@
VVPB vpb 0 @VPB@
VVGND vgnd 0 0
VVNB vnb 0 0

* input ramp, rising then falling, shared by every copy of the stage
VIN in 0 PWL(0 0 @RISE_START@ 0 @RISE_END@ @SWING@ @FALL_START@ @SWING@ @FALL_END@ 0)

@COPIES@

.save @SAVE@
@OPTIONS@
@ANALYSIS@
.end
