* RETENTION ROWS
* A refresh row from 1.5 us and hold rows from 8.5 and 15.5 us, each 6 us long with 1 us of
* power-down between them, with retain high from the start. The harness has its own supply, so
* vdd carries only the macro. The three rows from the first release to 22.5 us make one refresh
* period at refresh_rows = 2.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 7.5u 0 7.502u {vdd} 8.503u {vdd} 8.505u 0 14.5u 0 14.502u {vdd}
+ 15.503u {vdd} 15.505u 0 21.5u 0 21.502u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p
