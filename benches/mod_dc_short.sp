* mod_dc_short
*------------------------------------------------------------------------------
* mod_dc_short.sp    Whole modulator from reset at a DC input, 48 codes
*------------------------------------------------------------------------------
* The stand-in for mod_dc while its 217-period runs stop in ngspice: 16
* start-up periods, then 48 measured (64 in all). benches/mod_dc.py reads them.
.param nmeas = 48
.include benches/inc/mod_dc_body.sp
