# integrator with its cmfb, drawn from the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator.tcl

# device sizes, as in cells/integrator.spice
set w_diode 7.2
set w_cross 7.515
set l_pair 2
set w_crosscas 57.6
set nf_crosscas 6
set l_crosscas 0.5
set w_copy 10.8
set l_copy 1
set w_copycas 9.6
set l_copycas 0.2
set w_sense 2.4
set l_sense 2
set w_source 72
set nf_source 3
set w_trim 96
set nf_trim 4
set l_source 1
set w_srccas 384
set nf_srccas 16
set l_srccas 0.75
set w_mirror_diode 12
set nf_mirror_diode 2
set w_mirror_out 6
set l_mirror 1
set w_cap 24
set l_cap 24

# wiring
set track_width 0.5
set pitch 1.0
set gap 0.8

cellname create integrator
load integrator
snap internal

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# the metal1 pad gives the via its end overlap on stripes narrower than the via
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc label_at {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# one kit generator cell per size, placed with its centre at x y
set made [dict create]
proc device {type x y args} {
    global made
    set gen sky130::sky130_fd_pr__$type
    set key "$type $args"
    if {![dict exists $made $key]} {
        set params [dict merge [${gen}_defaults] {guard 0} [${gen}_convert $args]]
        set params [${gen}_check $params]
        dict set made $key [magic::gencell_makecell $gen {*}$params]
        load integrator
    }
    box values 0 0 0 0
    getcell [dict get $made $key] child 0 0 parent [grid $x]um [grid $y]um
}

# source and drain stripes of a device centred at x, left to right
proc stripes {x l nf} {
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
    }
    return $result
}

# horizontal metal2 tracks: every tap is a via to the metal1 below, every spine a via2
set tracks [dict create]
proc track {name y} { global tracks; dict set tracks $name [dict create y $y taps {} spines {}] }
proc tap {name x} { global tracks; dict with tracks $name { lappend taps $x } }
proc spine_tap {name x} { global tracks; dict with tracks $name { lappend spines $x } }
proc ty {name} { global tracks; return [dict get $tracks $name y] }

# gate strap: metal1 from a gate contact to its track
proc strap {x ygate name} {
    set y [ty $name]
    if {$y > $ygate} {
        rect m1 [expr {$x - 0.15}] [expr {$ygate - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$ygate + 0.1}]
    }
    tap $name $x
}

# gate contacts of all fingers joined on metal1
proc gate_bar {x l nf ygate} {
    set half [expr {$nf * ($l + 0.29) / 2.0 - 0.145 - 0.02}]
    rect m1 [expr {$x - $half}] [expr {$ygate - 0.115}] [expr {$x + $half}] [expr {$ygate + 0.115}]
}

# dummy: gate contact tied to the stripe on its right, the contact above or below the body
proc tie_gate {x l ygate above} {
    set right [expr {$x + $l / 2.0 + 0.26}]
    if {$above} {
        rect m1 [expr {$x - 0.2}] [expr {$ygate - 0.5}] $right [expr {$ygate + 0.115}]
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$ygate - 0.115}] $right [expr {$ygate + 0.5}]
    }
}

proc row_x {count pitch index} { return [expr {($index - ($count - 1) / 2.0) * $pitch}] }

# vertical placement, bottom to top
set half_pair [expr {max($w_diode, $w_cross) / 2.0}]
set half_row [expr {max($half_pair, $w_crosscas / $nf_crosscas / 2.0)}]
set gate_n 0.275
set gate_p 0.32

# drain tracks stay inside the narrower finger, so every tap lands on its stripe
set y_a 0
set reach [expr {min($w_diode, $w_cross) / 2.0 - 0.6}]
track a_inp [expr {$y_a - $reach}]
track a_cxp [expr {$y_a - $reach / 2.0}]
track a_vss $y_a
track a_cxn [expr {$y_a + $reach / 2.0}]
track a_inn [expr {$y_a + $reach}]

# gate tracks of the row below sit under those of the row above, so no two straps cross
set y [expr {$y_a + $half_row + $gate_n + 1.2}]
foreach name {a_inp_gate a_vbx a_inn_gate gap b_inp_gate b_inn_gate} {
    if {$name ne "gap"} { track $name $y }
    set y [expr {$y + $pitch}]
}

set y_b [expr {$y + 0.3 + $gate_n}]
track b_vss [expr {$y_b + 0.55}]
track b_cms [expr {$y_b + 1.5}]

set y_tap [expr {$y_b + $w_copy + 0.7}]
set y_c [expr {$y_b + $w_copy + 1.4}]
track c_vbnc [expr {$y_c + $w_copycas + $gate_n + 1.0}]
set ring_n_top [expr {[ty c_vbnc] + 1.2}]
set ring_n_bottom [expr {$y_a - $half_row - 1.8}]

# pmos fingers: one height for the sources and dummies, one for the cascodes
set h_source [expr {$w_source / $nf_source}]
if {$w_trim / $nf_trim != $h_source} { error "trimmed and fixed source fingers differ" }
set h_srccas [expr {$w_srccas / $nf_srccas}]
set h_mirror [expr {$w_mirror_diode / $nf_mirror_diode}]
if {$w_mirror_out != $h_mirror} { error "mirror fingers differ" }

set ring_p_bottom [expr {$ring_n_top + 2.6}]
track d_cmg [expr {$ring_p_bottom + 1.2}]
track d_vbp [expr {[ty d_cmg] + $pitch}]
set y_d [expr {[ty d_vbp] + 0.4 + $gate_p + 0.4}]
track d_vdd [expr {$y_d + $h_source - 4.0}]
track d_sp [expr {$y_d + $h_source - 2.5}]
track d_sn [expr {$y_d + $h_source - 1.0}]

# the mirror's three tracks lowest, inside its short fingers; inp and inn kept apart
set y_ntap [expr {$y_d + $h_source + 0.7}]
set y_e [expr {$y_d + $h_source + 1.4}]
set step [expr {min(1.5, ($h_mirror - 1.0) / 2.0)}]
set y 0.5
foreach name {e_cms_drain e_icm e_vdd e_inp e_sp e_sn e_inn} {
    track $name [expr {$y_e + $y}]
    set y [expr {$y + $step}]
}
track e_vbpc [expr {$y_e + max($h_srccas, $h_mirror) + $gate_p + 1.0}]
track e_cms [expr {[ty e_vbpc] + $pitch}]
set ring_p_top [expr {[ty e_cms] + 1.2}]

# diode and cross fingers in one common-centroid row, p and n halves mirrored
set pair_pitch [expr {$l_pair + 0.58 + $gap}]
set fingers {dummy xn xp dp dn dp dn xn xp dummy}
set count [llength $fingers]
for {set k 0} {$k < $count} {incr k} {
    set kind [lindex $fingers $k]
    set x [row_x $count $pair_pitch $k]
    set w [expr {$kind in {xn xp} ? $w_cross : $w_diode}]
    device nfet_01v8_lvt $x $y_a w $w l $l_pair botc 0
    lassign [stripes $x $l_pair 1] left right
    if {$k < $count / 2} { set drain $left; set source $right } else { set drain $right; set source $left }
    set ygate [expr {$y_a + $w / 2.0 + $gate_n}]
    tap a_vss $source
    switch $kind {
        dummy { tap a_vss $drain; tie_gate $x $l_pair $ygate 1 }
        dp { tap a_inp $drain; strap $x $ygate a_inp_gate }
        dn { tap a_inn $drain; strap $x $ygate a_inn_gate }
        xp { tap a_cxp $drain; strap $x $ygate a_inn_gate }
        xn { tap a_cxn $drain; strap $x $ygate a_inp_gate }
    }
}

# cross cascodes at the row ends, drains on the inner stripes
set cas_half [expr {$nf_crosscas * ($l_crosscas + 0.29) / 2.0 + 0.145}]
set x_cas [expr {[row_x $count $pair_pitch [expr {$count - 1}]] + $l_pair / 2.0 + 0.29 + $gap + $cas_half}]
set w_cas [expr {$w_crosscas / $nf_crosscas}]
foreach {side x} [list p [expr {-$x_cas}] n $x_cas] {
    device nfet_01v8_lvt $x $y_a w $w_crosscas l $l_crosscas nf $nf_crosscas botc 0
    set i 0
    foreach stripe [stripes $x $l_crosscas $nf_crosscas] {
        if {$i % 2 == 0} { tap a_cx$side $stripe } else { tap a_in$side $stripe }
        incr i
    }
    set ygate [expr {$y_a + $w_cas / 2.0 + $gate_n}]
    gate_bar $x $l_crosscas $nf_crosscas $ygate
    strap $x $ygate a_vbx
}
set ring_nx [expr {$x_cas + $cas_half + 1.5}]

# output and sense copies, each side on its own gate net, mirrored about the centre
set copy_pitch [expr {max($l_copy, $l_sense) + 0.58 + 1.0}]
set copies {3p 2n 1p sp sn 1n 2p 3n}
set count [llength $copies]
for {set k 0} {$k < $count} {incr k} {
    set name [lindex $copies $k]
    set side [string index $name 1]
    set x [row_x $count $copy_pitch $k]
    set sense [expr {[string index $name 0] eq "s"}]
    set w [expr {$sense ? $w_sense : $w_copy}]
    set l [expr {$sense ? $l_sense : $l_copy}]
    set y [expr {$y_b + $w / 2.0}]
    device nfet_01v8_lvt $x $y w $w l $l topc 0
    lassign [stripes $x $l 1] left right
    if {$k < $count / 2} { set drain $left; set source $right; set turn 1 } else { set drain $right; set source $left; set turn -1 }
    tap b_vss $source
    strap $x [expr {$y_b - $gate_n}] b_in${side}_gate
    if {$sense} {
        tap b_cms $drain
        continue
    }

    # cascode above, its source stripe on the copy's drain
    set x_cc [expr {$drain + $turn * ($l_copycas / 2.0 + 0.145)}]
    device nfet_01v8_lvt $x_cc [expr {$y_c + $w_copycas / 2.0}] w $w_copycas l $l_copycas botc 0
    rect m1 [expr {$drain - 0.115}] [expr {$y_b + $w - 0.2}] [expr {$drain + 0.115}] [expr {$y_c + 0.2}]
    set out [expr {$x_cc + $turn * ($l_copycas / 2.0 + 0.145)}]
    rect m1 [expr {$out - 0.115}] [expr {$y_c + 1.0}] [expr {$out + 0.115}] [expr {$y_c + 2.0}]
    label_at o$name m1 $out [expr {$y_c + 1.5}]
    strap $x_cc [expr {$y_c + $w_copycas + $gate_n}] c_vbnc
}

# pmos cascodes and the cmfb mirror above the sources, gates above
proc half_width {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}] }
set srccas_half [half_width $l_srccas $nf_srccas]
set x_srccas [expr {$srccas_half + $gap / 2.0}]
foreach {side x} [list p [expr {-$x_srccas}] n $x_srccas] {
    device pfet_01v8_lvt $x [expr {$y_e + $h_srccas / 2.0}] w $w_srccas l $l_srccas nf $nf_srccas botc 0
    set ygate [expr {$y_e + $h_srccas + $gate_p}]
    set i 0
    foreach stripe [stripes $x $l_srccas $nf_srccas] {
        if {$i % 2 == 0} { tap e_s$side $stripe } else { tap e_in$side $stripe }
        incr i
    }
    gate_bar $x $l_srccas $nf_srccas $ygate
    strap $x $ygate e_vbpc
}

# mirror: diode on the left, output on the right, vdd on the even stripes
set x_mirror_diode [expr {-$x_srccas - $srccas_half - $gap - [half_width $l_mirror $nf_mirror_diode]}]
set x_mirror_out [expr {$x_srccas + $srccas_half + $gap + [half_width $l_mirror 1]}]
foreach {drain_net x w nf} [list e_cms_drain $x_mirror_diode $w_mirror_diode $nf_mirror_diode \
        e_icm $x_mirror_out $w_mirror_out 1] {
    device pfet_01v8_lvt $x [expr {$y_e + $h_mirror / 2.0}] w $w l $l_mirror nf $nf botc 0
    set ygate [expr {$y_e + $h_mirror + $gate_p}]
    set i 0
    foreach stripe [stripes $x $l_mirror $nf] {
        if {$i % 2 == 0} { tap e_vdd $stripe } else { tap $drain_net $stripe }
        incr i
    }
    gate_bar $x $l_mirror $nf $ygate
    strap $x $ygate e_cms
}

# pmos sources interdigitated about the centre, trimmed pair in the middle, gates below
# the halves are mirrored stripe by stripe, so odd finger counts keep the symmetry
set sources {dummy sp sn sn tp tn sp sp sn dummy}
set count [llength $sources]
set fingers_of [dict create dummy 1 sp $nf_source sn $nf_source tp $nf_trim tn $nf_trim]
set row_width [expr {($count - 1) * $gap}]
foreach kind $sources { set row_width [expr {$row_width + 2 * [half_width $l_source [dict get $fingers_of $kind]]}] }
set x_left [expr {-$row_width / 2.0}]
set source_x {}
for {set k 0} {$k < $count} {incr k} {
    set kind [lindex $sources $k]
    set nf [dict get $fingers_of $kind]
    set half [half_width $l_source $nf]
    set x [expr {$x_left + $half}]
    set x_left [expr {$x + $half + $gap}]
    lappend source_x $x
    device pfet_01v8_lvt $x [expr {$y_d + $h_source / 2.0}] w [expr {$nf * $h_source}] l $l_source nf $nf topc 0
    set ygate [expr {$y_d - $gate_p}]
    switch $kind {
        dummy { set drain_net d_vdd }
        sp - tp { set drain_net d_sp }
        sn - tn { set drain_net d_sn }
    }
    set i 0
    foreach stripe [stripes $x $l_source $nf] {
        set role [expr {$k < $count / 2 ? $nf - $i : $i}]
        if {$role % 2 == 0} { tap d_vdd $stripe } else { tap $drain_net $stripe }
        incr i
    }
    switch $kind {
        dummy { tie_gate $x $l_source $ygate 0 }
        sp - sn { gate_bar $x $l_source $nf $ygate; strap $x $ygate d_vbp }
        tp - tn { gate_bar $x $l_source $nf $ygate; strap $x $ygate d_cmg }
    }
}
set source_half [expr {$row_width / 2.0}]

# guard rings: substrate ties around the nmos rows, well ties around the pmos rows
proc ring {plus contact sub x1 y1 x2 y2} {
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
        [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    set params [dict merge $sky130::ruleset [dict create plus_diff_type $plus plus_contact_type $contact \
        sub_type $sub viagl 100 viagr 100 full_metal 1]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}
set mirror_edge [expr {max(-$x_mirror_diode + [half_width $l_mirror $nf_mirror_diode], $x_mirror_out + [half_width $l_mirror 1])}]
set ring_px [expr {max($source_half, $mirror_edge) + 0.145 + 1.5}]
ring psd psc psub -$ring_nx $ring_n_bottom $ring_nx $ring_n_top
ring nsd nsc nwell -$ring_px $ring_p_bottom $ring_px $ring_p_top
foreach name {a_vss b_vss} { tap $name -$ring_nx; tap $name $ring_nx }
foreach name {d_vdd e_vdd} { tap $name -$ring_px; tap $name $ring_px }

# substrate tie across the nmos ring between the copies and their cascodes, in diffusion and local interconnect only
rect psd -$ring_nx [expr {$y_tap - 0.085}] $ring_nx [expr {$y_tap + 0.085}]
rect li -$ring_nx [expr {$y_tap - 0.085}] $ring_nx [expr {$y_tap + 0.085}]
box values 0 [grid $y_tap]um 0 [grid $y_tap]um
sky130::draw_contact [expr {2 * $ring_nx - 1.0}] 0 0 0.08 0.17 psd psc li horz

# well tie across the pmos ring between the sources and their cascodes, for the same reason
rect nsd -$ring_px [expr {$y_ntap - 0.085}] $ring_px [expr {$y_ntap + 0.085}]
rect li -$ring_px [expr {$y_ntap - 0.085}] $ring_px [expr {$y_ntap + 0.085}]
box values 0 [grid $y_ntap]um 0 [grid $y_ntap]um
sky130::draw_contact [expr {2 * $ring_px - 1.0}] 0 0 0.08 0.17 nsd nsc li horz

# metal3 spines between the rows, outside the rings
set x_spine [expr {max($ring_nx, $ring_px) + 1.5}]
set spines [dict create \
    inp [list [expr {-$x_spine}] {a_inp a_inp_gate b_inp_gate e_inp}] \
    sp [list [expr {-$x_spine - 4.0}] {e_sp d_sp}] \
    inn [list $x_spine {a_inn a_inn_gate b_inn_gate e_inn}] \
    cms [list [expr {$x_spine + 2.0}] {b_cms e_cms e_cms_drain}] \
    sn [list [expr {$x_spine + 4.0}] {e_sn d_sn}]]
dict for {net spine} $spines {
    lassign $spine x names
    set ys {}
    foreach name $names { spine_tap $name $x; lappend ys [ty $name] }
    rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}
label_at inp m3 -$x_spine [expr {[ty b_inp_gate] + 1.0}]
label_at inn m3 $x_spine [expr {[ty b_inn_gate] + 1.0}]

# error capacitor beside the pmos rows, top plate on icm, bottom plate on vdd
set x_plate [expr {$x_spine + 4.0 + 0.3 + 3.0}]
set x_cap [expr {$x_plate + $w_cap / 2.0 + 0.93}]
set y_cap [expr {[ty e_vdd] + ([ty e_icm] - [ty e_vdd]) / 2.0}]
device cap_mim_m3_1 $x_cap $y_cap w $w_cap l $l_cap
rect m3 [expr {$x_plate - 1.0}] [expr {[ty e_vdd] - 0.3}] [expr {$x_plate + 0.5}] [expr {[ty e_vdd] + 0.3}]
spine_tap e_vdd [expr {$x_plate - 0.7}]
set x_pad [expr {$x_plate - 2.2}]
via2 $x_pad [ty e_icm]
spine_tap e_icm $x_pad
rect m3 [expr {$x_pad - 0.3}] [expr {[ty e_icm] - 0.4}] [expr {$x_pad + 1.0}] [expr {[ty e_icm] + 0.4}]
rect via3 [expr {$x_pad + 0.4}] [expr {[ty e_icm] - 0.2}] [expr {$x_pad + 0.8}] [expr {[ty e_icm] + 0.2}]
rect m4 [expr {$x_pad + 0.2}] [expr {[ty e_icm] - 0.4}] [expr {$x_plate + 2.0}] [expr {[ty e_icm] + 0.4}]

# tracks last, from end to end of what they join
dict for {name info} $tracks {
    set y [dict get $info y]
    set xs [concat [dict get $info taps] [dict get $info spines]]
    if {[llength $xs] == 0} { continue }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$y - $track_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$y + $track_width / 2.0}]
    foreach x [dict get $info taps] { via1 $x $y }
    foreach x [dict get $info spines] { via2 $x $y }
}
label_at vss m2 [expr {-$ring_nx + 0.8}] [ty a_vss]
label_at vdd m2 [expr {-$ring_px + 0.8}] [ty d_vdd]
label_at vbpc m2 [expr {-$x_srccas + 0.5}] [ty e_vbpc]
label_at icm m2 [expr {$x_mirror_out + 1.5}] [ty e_icm]
label_at vbp m2 [expr {([lindex $source_x 1] + [lindex $source_x 2]) / 2.0}] [ty d_vbp]
label_at cmg m2 0 [ty d_cmg]
label_at vbnc m2 0 [ty c_vbnc]
label_at vbx m2 0 [ty a_vbx]

gds write build/gds/integrator.gds
quit -noprompt
