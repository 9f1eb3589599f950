* charge pump with active replica branch
.subckt cp vdd vss up dn en out nbias pbias
xsu vdd vss up en upi upbi cp_s2d
xsd vdd vss dn en dni dnbi cp_s2d
xamp vdd vss vref out pgate nbias pbias cp_amp
xbuf vdd vss out rep nbias pbias cp_buf
xcore vdd vss upi upbi dni dnbi pgate nbias rep out cp_core
* reference branch, its switches held on toward rep as the always-on dummies
xref vdd vss vss vdd vss vdd pgate nbias vref vref cp_core
.ends cp
