* mod_dc
*------------------------------------------------------------------------------
* mod_dc.sp    Whole modulator from reset at a DC input, 200 codes
*------------------------------------------------------------------------------
* 16 start-up periods, then 200 measured. benches/mod_dc.py reads the codes.
.param nmeas = 200
.include benches/inc/mod_dc_body.sp
