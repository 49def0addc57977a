* rppd corners with a sheet resistance that is not a number
.LIB res_typ
  .param rsh_rppd  = 2x60
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs
