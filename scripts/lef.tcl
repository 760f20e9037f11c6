# Magic: LEF abstract of one built cell; CELL, GDS and LEF come from the environment

# Magic builds a cell's layers from that cell's own shapes, so a via3 cell under a capm in its parent would read as
# a plain via3 that shorts the MIM's plates. Flattening the via3 cell lets it read as the MIM contact.
gds flatglob tarps_via3
gds flatglob tarps_res_generic_m1_*
gds read $env(GDS)
load $env(CELL)

# A metal resistor body (rm1) is no LEF layer, so Magic would leave it out of the abstract. Each body is blocked
# as met1 instead, one box at a time, and a box that also holds other met1 is halved until it holds none. The
# resistor cells are flattened on reading, because only the edited cell's own paint can be changed.
proc block_resistors {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area rm1
    if {[lindex [what -list] 0] eq ""} return
    lassign [select bbox] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select clear
    select area m1,via1,mcon,obsm1,m1fill
    if {[lindex [what -list] 0] eq ""} {
        erase rm1
        paint obsm1
        return
    }
    if {$x2 - $x1 >= $y2 - $y1 && $x2 - $x1 > 1} {
        set middle [expr {($x1 + $x2) / 2}]
        block_resistors $x1 $y1 $middle $y2
        block_resistors $middle $y1 $x2 $y2
    } elseif {$y2 - $y1 > 1} {
        set middle [expr {($y1 + $y2) / 2}]
        block_resistors $x1 $y1 $x2 $middle
        block_resistors $x1 $middle $x2 $y2
    }
}

# a block holds its resistors in the cells it places, so every cell read is blocked in its own paint
tech unlock obsm1
snap internal
foreach cell [cellname list allcells] {
    load $cell
    select top cell
    block_resistors {*}[box values]
}
load $env(CELL)
select top cell
lef write $env(LEF)
quit -noprompt
