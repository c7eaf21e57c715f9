# Writes the LEF abstract of one cell from its GDS.
# Environment: CELL, GDS, CDL, OUT, and PORTS as "name class use" triples.
gds readonly false
gds read $::env(GDS)
load $::env(CELL)
select top cell
readspice $::env(CDL)

foreach {name class use} $::env(PORTS) {
    port $name class $class
    port $name use $use
}

property LEFclass CORE
property LEFsite prism_dbl
property LEFsymmetry "X Y"
lef write $::env(OUT)
quit -noprompt
