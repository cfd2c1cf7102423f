* point @index@: slew @slew@ s
alter @vswitch[pwl] = [ 0 0 @rise@ 1 ]
tran @step@ @stop@ 0 @step@
@measures@
echo "point @index@ @report@"
destroy all
