proc draw_device {inst gencell orient x y params} {
    box values 0 0 0 0
    magic::gencell $gencell $inst {*}$params
    set cell [instance list celldef $inst]
    if {$cell eq ""} {
        error "the kit's generator drew no $gencell for $inst"
    }
    # the generator places by its own reference point; place the cell again by its origin
    select cell $inst
    delete
    select clear
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $inst
    select clear
}

proc draw_cell {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

proc draw_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw_label {text layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    select area label
    port make $index
    select clear
}

proc start_cell {name} {
    cellname create $name
    load $name
    # the empty cell that Magic starts with would be written too
    catch {cellname delete "(UNNAMED)"}
    box values 0 0 0 0
}
