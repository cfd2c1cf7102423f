* vector @index@
@assignments@
op
@readings@
echo "vector @index@ @report@"
destroy all
