* ================================================================================================
* frame.sp: the channel in its application
* ================================================================================================
.include ../rhowatt.spice
.include application.sp
xdut vdd 0 isp isn vsp vsn vref out pd rhowatt
