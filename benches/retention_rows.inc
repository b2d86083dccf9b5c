* RETENTION ROWS
* Four rows of 6 us from 1.5 us, 1 us apart, with retain high from the start and refresh_rows = 1.
* The first row after reset is cold, then a hold row, a warm refresh row and a hold row. The warm
* refresh row and the hold row after it, from 15.5 to 29.5 us, make one refresh period. The harness
* has its own supply, so vdd carries only the macro.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 7.5u 0 7.502u {vdd} 8.503u {vdd} 8.505u 0 14.5u 0 14.502u {vdd}
+ 15.503u {vdd} 15.505u 0 21.5u 0 21.502u {vdd} 22.503u {vdd} 22.505u 0 28.5u 0 28.502u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p
