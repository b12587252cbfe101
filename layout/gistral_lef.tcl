# Gistral macro LEF abstract

# Read the drawn macro as it is, without Magic's own layer regeneration
gds readonly true
gds read build/layout/gistral.gds
load gistral

# Write pins from the top cell's labels, and one obstruction a layer over the rest
select top cell
lef write build/layout/gistral.lef -hide
quit -noprompt
