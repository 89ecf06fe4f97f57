# sizes follow spice/tsuba_amp.spice and spice/tsuba_stage.spice
# mos: name kind w l m fingers-per-unit row {drain gate source body} [centroid group]
# res: name kind w l segments row {a b body}
# cap: name kind w l units {top bottom}
# bdet is charged by 0.3 uA, so the boost detector opens row 4, next to the spines, where its track is
# shortest; with the detector mid-row its wiring delayed the boost and the fast step overshot by 0.9 V
# rzero sits beside the drive devices of row 2 rather than at its end, so drive and outer_zero keep short tracks
# there, which the outer gain margin at fast_hot needs
set devices {
    mpd        pfet 66   1   30 3 1 {vss_out pd_gate out out}    output
    mmir       pfet 66   1   1  3 1 {pd_gate pd_gate mirror out} output
    mclpd      pfet 100  1   1  5 1 {clampref clampref out out}
    mclm       pfet 40   1   1  2 1 {vss clampref mirror out}
    mclg       pfet 40   1   1  2 1 {vss clampref pd_gate out}
    mholdpd    pfet 20   0.5 1  1 1 {pd_gate rel out out}
    mholdm     pfet 4    0.5 1  1 1 {mirror rel out out}

    mgain      pfet 2.5  1   7  1 2 {mirror drive lim vdd}
    mbypass    pfet 2.5  1   21 1 2 {pd_gate drive lim vdd}
    msensehigh pfet 2.5  1   2  1 2 {high drive limrep vdd}
    mpreset    pfet 10   0.5 1  1 2 {drive rel prerep vdd}
    swlp       pfet 4    0.5 1  1 2 {cparked fast drive vdd}
    rzero      res  1.41 40  1  2 {outer_zero drive vss}
    mpu        pfet 50   0.5 40 2 2 {out pu_gate vdd vdd}
    mfsense    pfet 50   0.5 1  2 2 {fsensed amp_out vdd vdd}
    mfcasc     pfet 10   0.5 1  1 2 {fsense tail fsensed vdd}
    offfsense  pfet 4    0.5 1  1 2 {fsense en vdd vdd}
    mlim       pfet 4    1   14 1 2 {lim limg vdd vdd}
    mlimrep    pfet 4    1   1  1 2 {limrep limg vdd vdd}
    mlimd      pfet 4    1   1  1 2 {limg limg vdd vdd}
    mhighd     pfet 1    1   1  1 2 {high high vdd vdd}
    mhighcopy  pfet 1    1   4  1 2 {highn high vdd vdd}
    mrep       pfet 5    1   1  1 2 {rep rep vdd vdd}
    mprelim    pfet 4    1   15 1 2 {prelim limg vdd vdd}
    mpre       pfet 10   1   5  1 2 {prerep prerep prelim vdd}
    mholdpu    pfet 10   0.5 1  1 2 {pu_gate rel vdd vdd}
    swpark     pfet 6    0.5 1  1 2 {cparked fast_b rep vdd}
    mparkref   pfet 1.25 1   1  1 2 {parkref parkref vdd vdd}
    mparkshift pfet 20   1   4  1 2 {parkgate parkgate parkref vdd}
    mparkclamp pfet 20   1   1  1 2 {vss parkgate rep vdd}
    marmg      pfet 2    2   1  1 2 {arm limg vdd vdd}
    marmgfast  pfet 1    2   1  1 2 {armfast limg vdd vdd}
    marmfastsw pfet 1    0.5 1  1 2 {arm fast_b armfast vdd}
    marmfastdummy pfet 0.5 0.5 1 1 2 {arm fast arm vdd}
    mrelbp     pfet 6    1   1  1 2 {rel_b arm vdd vdd}
    mrelp      pfet 8    0.5 1  1 2 {rel rel_b vdd vdd}
    mlatep     pfet 4    0.5 1  1 2 {late_b arm vdd vdd}
    mlatebp    pfet 4    0.5 1  1 2 {late late_b vdd vdd}
    mplateon   pfet 4    0.5 1  1 2 {plate_src rel vdd vdd}
    mplatesrc  pfet 4    1   10 1 2 {cpd_plate limg plate_src vdd}
    marmhold   pfet 2    0.5 1  1 2 {arm late_b vdd vdd}
    mplaterep  pfet 2.5  1   4  1 2 {vss vss cpd_plate cpd_plate}
    mplaterepfast pfet 66 1  2  3 2 {vss vss platefast platefast}
    mfloorsrc  pfet 1    2   1  1 2 {floorgate limg vdd vdd}
    mfloorshift pfet 1   2   1  1 2 {vss limg floorgate floorgate}

    mdrivefloor nfet 10  1   1  1 3 {vdd floorgate drive vss}
    mhighsink  nfet 2    3   1  1 3 {high ibias_ref vss vss}
    mhighnd    nfet 1    1   1  1 3 {highn highn vss vss}
    mhighbleed nfet 2    4   1  1 3 {highn ibias_ref vss vss}
    mhighoff   nfet 1    0.5 1  1 3 {highn en_b vss vss}
    mhighsw    nfet 4    0.5 1  1 3 {drive late highsw vss}
    mhighhold  nfet 1    0.5 1  1 3 {highsw rel_b vss vss}
    mhighclamp nfet 3    1   2  1 3 {highsw highn vss vss}
    mhighclamplow nfet 7 1   2  1 3 {highsw highn clamplow vss}
    mhighclamplowsw nfet 4 0.5 1 1 3 {clamplow fast_b vss vss}
    mofffloor  nfet 1    0.5 1  1 3 {vdd en_b floorgate vss}
    mparkbias  nfet 1    2   1  1 3 {parkgate ibias_ref vss vss}
    marmcdummy nfet 2    0.5 1  1 3 {arm en arm vss}
    mrelbhold  nfet 2    0.5 1  1 3 {rel_b late vss vss}
    mslewdnlift nfet 2   2   1  1 3 {vdd ibias_ref slew_dn vss}
    mslewdnoff nfet 1    0.5 1  1 3 {slew_dn rel_b vss vss}
    mnd        nfet 8    2   1  1 3 {ibias_ref ibias_ref vss vss}
    mref       nfet 8    2   7  1 3 {pd_gate ibias_ref refs vss}
    mlims      nfet 8    2   1  1 3 {limg ibias_ref vss vss}
    mreps      nfet 4    2   1  1 3 {rep ibias_ref vss vss}
    mclps      nfet 2    2   1  1 3 {clampref ibias_ref vss vss}
    mpres      nfet 8    2   5  1 3 {prerep ibias_ref presw vss}
    mpresw     nfet 10   0.5 1  1 3 {presw rel_b vss vss}
    mpreslow   nfet 8    2   10 1 3 {prerep ibias_ref preslowsw vss}
    mpreslowsw nfet 10   0.5 1  1 3 {preslowsw fast_b presw vss}
    mprelimlow pfet 4    1   30 1 3 {prelowsrc limg prelimlow vdd}
    mprelowsw  pfet 20   0.5 1  1 3 {prelimlow fast vdd vdd}
    mprelow    pfet 10   1   10 1 3 {prerep prerep prelowsrc vdd}
    mslewdnd   nfet 2    1   1  1 3 {slew_dn slew_dn vss vss}
    mslewdndlow nfet 2   1   3  1 3 {slew_dn slew_dn dnlow vss}
    mslewdnlowsw nfet 10 0.5 1  1 3 {dnlow fast_b vss vss}
    mboostdn   nfet 2    1   32 1 3 {pd_gate slew_dn refs vss}
    mplatefastsw nfet 4  0.5 1  1 3 {cpd_plate fast_lo platefast vss}
    mfastlo    nfet 1    0.5 1  1 3 {vdd fast fast_lo vss}
    mfastlodn  nfet 1    0.5 1  1 3 {fast_lo fast_b vss vss}
    mrefsw     nfet 20   0.5 1  2 3 {refs rel vss vss}
    marmc      nfet 1    0.5 1  1 3 {arm en_b vss vss}
    mrelbn     nfet 6    1   1  1 3 {rel_b arm vss vss}
    mreln      nfet 6    0.5 1  1 3 {rel rel_b vss vss}
    mlaten     nfet 1    4   1  1 3 {late_b arm vss vss}
    mlatebn    nfet 2    0.5 1  1 3 {late late_b vss vss}
    mlatebhold nfet 0.42 0.5 1  1 3 {late_b late vss vss}
    mplate     nfet 20   0.5 1  2 3 {cpd_plate rel_lo plate_sink vss}
    mrello     nfet 2    0.5 1  1 3 {vdd rel rel_lo vss}
    mrellodn   nfet 2    0.5 1  1 3 {rel_lo rel_b vss vss}
    mplatesink nfet 8    2   20 1 3 {plate_sink ibias_ref vss vss}
    mplategnd  nfet 20   0.5 1  2 3 {cpd_plate late_lo vss vss}
    mlatelo    nfet 2    0.5 1  1 3 {vdd late late_lo vss}
    mlatelodn  nfet 2    0.5 1  1 3 {late_lo late_b vss vss}

    min1       nfet 50   4   1  2 4 {mir mirror tail vss}        input
    min2       nfet 50   4   1  2 4 {first out tail vss}         input
    offfirst   pfet 0.42 0.5 1  1 4 {first en null_fast vdd}
    mbref      nfet 2    16  1  1 4 {bdet ibias_amp vss vss}
    mbreflowsw nfet 1    0.5 1  1 4 {bdet wide_b bdetlow vss}
    mbreflow   nfet 2    2   1  1 4 {bdetlow ibias_amp vss vss}
    mbrep      pfet 8    2   1  1 4 {bdet first vdd vdd}
    mblim      pfet 8    2   4  1 4 {blim fref vdd vdd}
    mbon       pfet 2    0.5 1  1 4 {bgate bdet blim vdd}
    offbdet    nfet 0.42 0.5 1  1 4 {bdet rel_b vss vss}
    mbdetlift  nfet 2    4   1  1 4 {vdd ibias_amp bdet vss}
    msrcopy    pfet 9.35 8   1  1 4 {sdetp mir vdd vdd}
    msrhold    nfet 2    2   1  1 4 {sdetp ibias_amp vss vss}
    offsdetp   nfet 0.42 0.5 1  1 4 {vdd rel_b sdetp vss}
    mload1     pfet 14   8   1  1 4 {mir mir vdd vdd}
    mload2     pfet 14   8   1  1 4 {first mir vdd vdd}
    mdrive     pfet 8    2   2  1 4 {amp_out first vdd vdd}
    mdrivefast pfet 8    2   8  1 4 {amp_out first boost vdd}
    mprefollow pfet 50   0.5 1  2 4 {first prelevel prefollows first}
    mfmirror   pfet 4    1   8  1 4 {first fgate vdd vdd}
    swlow      pfet 2    0.5 1  1 4 {first fast plate_low vdd}
    swdrive    pfet 20   0.5 1  2 4 {boost wide_b vdd vdd}
    tripupsw   pfet 0.42 0.5 1  1 4 {tripfeed fast vdd vdd}
    tripup     pfet 0.42 20  1  1 4 {trip vss tripfeed vdd}
    tripkeep   pfet 0.42 0.5 1  1 4 {trip wide tripfeed vdd}
    widep      pfet 1    2   1  1 4 {wide trip vdd vdd}
    widekeep   pfet 0.42 0.5 1  1 4 {wide wide_b vdd vdd}
    widebp     pfet 3    0.5 1  1 4 {wide_b wide vdd vdd}
    mpark      pfet 8    2   1  1 4 {park park vdd vdd}
    mprelevel  pfet 8    2   1  1 4 {prelevel prelevel vdd vdd}
    mfref      pfet 8    2   1  1 4 {fref fref vdd vdd}
    mlatersrc  pfet 8    2   1  1 4 {latersrc fref vdd vdd}
    mlaterbleed nfet 2   16  1  1 5 {later ibias_amp vss vss}
    mlaterdiode pfet 2   1   1  1 4 {later later latersrc vdd}
    mfbiassrc  pfet 4    2   1  1 4 {fbias fref vdd vdd}
    mfdiode    pfet 4    1   1  1 4 {fdiode fdiode vdd vdd}
    mfgatehold pfet 1    0.5 1  1 4 {fgate rel vdd vdd}
    swnull     pfet 4    0.5 1  1 4 {split fast_b amp_out vdd}
    pklow      pfet 1    0.5 1  1 4 {plate_low fast_b park vdd}
    offout     pfet 2    0.5 1  1 4 {amp_out en vdd vdd}
    offmir     pfet 1    0.5 1  1 4 {mir en vdd vdd}
    offpark    pfet 0.42 0.5 1  1 4 {park en amp_out vdd}
    offtrip    pfet 1    0.5 1  1 4 {trip en vdd vdd}
    offtripdummy pfet 1    0.5 1 1 4 {trip en_b trip vdd}
    offboost   pfet 3    0.5 1  1 4 {boost en vdd vdd}
    offprelevel pfet 4   0.5 1  1 4 {prelevel en vdd vdd}
    offpreleveldummy pfet 2   0.5 1 1 4 {prelevel en_b prelevel vdd}
    msrsw      nfet 2    0.5 1  1 4 {sdet later sdetp vss}
    msrref     nfet 2    2   2  1 4 {sdet ibias_amp vss vss}
    msrdiode   nfet 2    1   1  1 4 {sdet sdet vss vss}
    msrtail    nfet 2    1   2  1 4 {tail sdet slim vss}
    msrlim     nfet 2    2   18 1 4 {slim ibias_amp vss vss}

    mbdiode    nfet 2    2   1  1 5 {bgate bgate vss vss}
    mbkeep     nfet 2    8   1  1 5 {bgate ibias_amp vss vss}
    mbgatelift nfet 2    8   1  1 5 {vdd ibias_amp bgate vss}
    mbsink     nfet 2    2   8  1 5 {amp_out bgate bsinks vss}
    mbsw       nfet 8    0.5 1  1 5 {bsinks later vss vss}
    mbias      nfet 2    2   4  1 5 {ibias_amp ibias_amp vss vss}
    mtail      nfet 2    2   6  1 5 {tail ibias_amp vss vss}
    msink      nfet 2    2   10 1 5 {amp_out ibias_amp vss vss}
    msinklow   nfet 2    2   10 1 5 {sinklow ibias_amp vss vss}
    swsink     nfet 4    0.5 1  1 5 {amp_out wide_b sinklow vss}
    mtrip      nfet 2    2   3  1 5 {trip ibias_amp vss vss}
    mparksink  nfet 2    2   1  1 5 {park ibias_amp vss vss}
    mpresink   nfet 2    2   3  1 5 {prelevel ibias_amp presinks vss}
    mpresinklow nfet 2   2   14 1 5 {prelevel_low ibias_amp presinks vss}
    mpresinklowsw nfet 2 0.5 1  1 5 {prelevel wide_b prelevel_low vss}
    mpresinksw nfet 2    0.5 1  1 5 {presinks rel_b vss vss}
    mprefollowsw nfet 4  0.5 1  1 5 {prefollows rel_b prefollowen vss}
    mprefollowen nfet 4  0.5 1  1 5 {prefollowen en vss vss}
    widen      nfet 4    0.5 1  1 5 {wide trip vss vss}
    widebn     nfet 3    0.5 1  1 5 {wide_b wide vss vss}
    offbias    nfet 1    0.5 1  1 5 {ibias_amp en_b vss vss}
    mfrefsink  nfet 2    2   1  1 5 {fref ibias_amp vss vss}
    mlaterrst  nfet 4    0.5 1  1 5 {later rel_b vss vss}
    mfsink     nfet 2    2   2  1 5 {fsense ibias_amp fsinks vss}
    mfsw       nfet 2    0.5 1  1 5 {fsinks en vss vss}
    mfgate     nfet 20   1   1  1 5 {fdiode fbias fsense vss}
    mfbiasup   nfet 2    2   1  1 5 {fbias fbias fbiasmid vss}
    mfbiasdn   nfet 2    2   1  1 5 {fbiasmid fbiasmid vss vss}

    rpd        res  1.41 5   1  5 {pd_gate pd_damp vss}
    rfast      res  0.69 10  1  5 {null_fast split vss}
    rfastlow   res  0.69 136.5 6 5 {split amp_out vss}
    rlow       res  0.69 78.75 3  5 {null_low amp_out vss}
    rfilter    res  0.69 340 17 5 {fdiode fgate vss}

    couter     cap  22.3 22.3 4  {out outer_zero}
    couterlp   cap  27.5 27.5 10 {out cparked}
    cinner     cap  12   12   1  {pu_gate out}
    cpd        cap  30   30   8  {pd_damp cpd_plate}
    carm       cap  10   10   1  {arm vss}
    cfast      cap  30   30   22 {null_fast first}
    clow       cap  30   30   28 {null_low plate_low}
    clater     cap  30   30   1  {later vss}
    cfilter    cap  15   15   1  {fgate vdd}
}
set ports {drive amp_out pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd vss vss_out}
set cap_row_width 400

# grid in microns, drawn in internal units of 5 nm
proc u {um} {return [expr {int(round($um * 200))}]}
set track_pitch [u 0.8]
set margin [u 2]
set gap [u 3.5]

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a via with pads on both metals, 0.09 um beyond the cut except 0.07 um above it
proc via {number x y} {
    set cut [u [lindex {0 0.15 0.2 0.2} $number]]
    set drawn [u [lindex {0 0.26 0.28 0.32} $number]]
    set half [expr {$cut / 2}]
    foreach metal [list metal$number metal[expr {$number + 1}]] {
        paint_box $metal [expr {$x - $half - [u 0.09]}] [expr {$y - $half - [u 0.09]}] \
            [expr {$x + $half + [u 0.09]}] [expr {$y + $half + [u 0.07]}]
    }
    square via$number $x $y $drawn
}

# rectangles of one layer in a generated cell, read back from its .mag file
proc rects {cell layer} {
    set file [open $cell.mag]
    set found {}
    set inside 0
    foreach line [split [read $file] \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend found [lrange $line 1 4]
        }
    }
    close $file
    return [lsort -integer -index 0 $found]
}

proc covered {cell layer x y} {
    foreach rect [rects $cell $layer] {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {return 1}
    }
    return 0
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# one generated cell, apart from the others in a scratch cell; returns its name and fixed box
proc generate {instance device args} {
    global generated
    set x [expr {[incr generated] * [u 200]}]
    box values $x 0 $x 0
    magic::gencell sky130::$device $instance {*}$args
    set cell [instance list celldef $instance]
    writeall force $cell
    return [list $cell [cellname property $cell FIXED_BBOX]]
}

# terminals: {net x y kind}, kind m1 (via1 to a metal2 stub), gate (stack to a metal4 stub) or m4
proc mos_terminals {cell kind strip_nets gate_nets body} {
    set diff [expr {$kind eq "pfet" ? "mvpdiffc" : "mvndiffc"}]
    set tap [expr {$kind eq "pfet" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set strips [rects $cell $diff]
    set gates [rects $cell polycont]
    if {[llength $strips] != [llength $strip_nets] || [llength $gates] != [llength $gate_nets]} {
        error "$cell: [llength $strips] strips and [llength $gates] gates drawn"
    }
    set terminals {}
    foreach rect $strips net $strip_nets {
        lappend terminals [list $net {*}[centre $rect] m1]
    }
    foreach rect $gates net $gate_nets {
        lappend terminals [list $net {*}[centre $rect] gate]
    }
    lappend terminals [body_terminal $cell $tap $body]
}

# body via on the top left corner of the guard ring
proc body_terminal {cell tap body} {
    set taps [rects $cell $tap]
    set top [lindex [lsort -integer -index 3 $taps] end]
    return [list $body [lindex [centre [lindex $taps 0]] 0] [lindex [centre $top] 1] m1]
}

proc mos {instance kind w l fingers overlap strip_nets gate_nets body} {
    # the guard ring is the only tap, and p-diffusion must lie within 15 um of one (LU.3)
    if {$w > 25} {error "$instance: fingers of $w um, at most 25 um; raise its fingers per unit"}
    lassign [generate $instance sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $fingers m 1 \
        topc 0 botc 1 doverlap $overlap viagt 100] cell bbox
    return [list $instance $cell $bbox [mos_terminals $cell $kind $strip_nets $gate_nets $body]]
}

# every drawn cell: instance, cell, fixed box, terminals, row
units internal
snap internal
load scratch
set generated 0
set cells {}

set groups {}
foreach line [split [string trim $devices] \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    set name [lindex $line 0]
    set kind [lindex $line 1]
    if {$kind eq "cap"} {
        lassign $line name kind w l units nets
        for {set unit 0} {$unit < $units} {incr unit} {
            lassign [generate ${name}_$unit sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1] cell bbox
            set top [centre [lindex [rects $cell mimcapcontact] 0]]
            set bottom [lindex [rects $cell via3] end]
            set terminals [list \
                [list [lindex $nets 0] [lindex $top 0] [expr {[lindex $top 1] + [u 2]}] m4] \
                [list [lindex $nets 1] [lindex [centre $bottom] 0] [expr {[lindex $bottom 3] - [u 0.2]}] m4]]
            lappend cells [list ${name}_$unit $cell $bbox $terminals cap]
        }
    } elseif {$kind eq "res"} {
        lassign $line name kind w l segments row nets
        set size [string map {. p} [format %.2f $w]]
        lassign [generate $name sky130_fd_pr__res_high_po_$size w $w l [expr {double($l) / $segments}] \
            nx $segments snake [expr {$segments > 1}] viagt 100] cell bbox
        set ends [lsort -integer -index 1 [rects $cell xpolycontact]]
        set terminals [list \
            [list [lindex $nets 1] {*}[centre [lindex $ends 0]] gate] \
            [list [lindex $nets 0] {*}[centre [lindex $ends end]] m1] \
            [body_terminal $cell psubdiffcont [lindex $nets 2]]]
        lappend cells [list $name $cell $bbox $terminals $row]
    } else {
        lassign $line name kind w l m fingers row nets group
        if {$group ne ""} {
            dict lappend groups $group [list $name $kind $w $l $m $fingers $row $nets]
            continue
        }
        lassign $nets drain gate source body
        set count [expr {$m * $fingers}]
        set strip_nets {}
        for {set strip 0} {$strip <= $count} {incr strip} {
            lappend strip_nets [expr {$strip % 2 ? $drain : $source}]
        }
        lappend cells [list {*}[mos $name $kind [expr {double($w) / $fingers}] $l $count 1 \
            $strip_nets [lrepeat $count $gate] $body] $row]
    }
}

# common centroid: the smaller device at the centre, the larger split around it,
# a dummy with every terminal on the body at both ends, every finger on its own diffusion
dict for {group members} $groups {
    lassign [lsort -integer -decreasing -index end \
        [lmap member $members {list {*}$member [expr {[lindex $member 4] * [lindex $member 5]}]}]] outer inner
    lassign $outer name kind w l m fingers row nets outer_count
    set inner_count [lindex $inner end]
    set finger_width [expr {double($w) / $fingers}]
    if {abs($finger_width - double([lindex $inner 2]) / [lindex $inner 5]) > 1e-6 || $l != [lindex $inner 3]} {
        error "$group: fingers of [lindex $outer 0] and [lindex $inner 0] differ"
    }
    set body [lindex $nets 3]
    set left [expr {$outer_count / 2}]
    set order [concat dummy [lrepeat $left outer] [lrepeat $inner_count inner] \
        [lrepeat [expr {$outer_count - $left}] outer] dummy]
    set strip_nets {}
    set gate_nets {}
    foreach finger $order {
        switch $finger {
            dummy {lassign [list $body $body $body] drain gate source}
            outer {lassign [lindex $outer 7] drain gate source}
            inner {lassign [lindex $inner 7] drain gate source}
        }
        lappend strip_nets $source $drain
        lappend gate_nets $gate
    }
    lappend cells [list {*}[mos $group $kind $finger_width $l [llength $order] 0 \
        $strip_nets $gate_nets $body] $row]
}

# rows of devices from the table, then rows of capacitor units
set rows {}
foreach cell $cells {
    dict lappend rows [lindex $cell 4] $cell
}
set device_rows [lsort -integer [lsearch -all -inline -not [dict keys $rows] cap]]
set placed_rows [lmap row $device_rows {dict get $rows $row}]
set line {}
set width 0
foreach cell [dict get $rows cap] {
    set cell_width [expr {[lindex $cell 2 2] - [lindex $cell 2 0]}]
    if {$line ne "" && $width + $cell_width > [u $cap_row_width]} {
        lappend placed_rows $line
        set line {}
        set width 0
    }
    lappend line $cell
    incr width [expr {$cell_width + [u 1.5]}]
}
lappend placed_rows $line

# every net gets a vertical metal2 spine on the left, joined to its tracks
set nets {}
foreach cell $cells {
    foreach terminal [lindex $cell 3] {
        if {[lsearch $nets [lindex $terminal 0]] < 0} {lappend nets [lindex $terminal 0]}
    }
}
# drive and outer_zero sit between the supplies on every channel and spine: at the ota's output
# resistance a few femtofarads from the amp would bypass the break of the inner loop
set shields {vdd outer_zero drive vss}
set nets [concat [lmap net $ports {if {$net in $shields} continue; set net}] \
    [lmap net [lsort -unique $nets] {if {$net in $ports || $net in $shields} continue; set net}] $shields]
# nodes that rest on a rail behind a weak hold get a vss shield on each side of their spine and tracks, since
# a neighbour at 0.8 um pitch coupled 10 to 90 fF into them and its edges left them past the rail
set isolated {en en_b bgate late late_b late_lo rel_b rel rel_lo fast_lo arm armfast trip wide wide_b floorgate prelevel}
# offsets of the nets' centres from the first slot, and the width of them all, both in pitches
proc slots {nets} {
    global isolated
    set centres {}
    set position 0
    foreach net $nets {
        set width [expr {$net in $isolated ? 3 : 1}]
        dict set centres $net [expr {$position + $width / 2}]
        incr position $width
    }
    return [list $centres $position]
}
lassign [slots $nets] centres slot_count
set spine_x [dict map {net centre} $centres {expr {$centre * $track_pitch}}]
set row_x [expr {$slot_count * $track_pitch + $margin}]

load tsuba_core
units internal
snap internal
set y 0
set reach {}
set spans {}
set shield_spans {}
set out_well {}
foreach row $placed_rows {
    # place the row
    set x $row_x
    set top $y
    set stubs {}
    foreach cell $row {
        lassign $cell instance name bbox terminals
        lassign $bbox x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$y - $y1}]
        getcell $name child 0 0 parent $dx $dy
        foreach terminal $terminals {
            lassign $terminal net tx ty kind
            lappend stubs [list $net [expr {$tx + $dx}] [expr {$ty + $dy}] $kind]
        }

        # a snake resistor leaves its ends on local interconnect
        if {[string match *res_high_po* $name] && ![covered $name viali {*}[lrange [lindex $terminals 0] 1 2]]} {
            foreach terminal [lrange $terminals 0 1] {
                lassign $terminal net tx ty kind
                square viali [expr {$tx + $dx}] [expr {$ty + $dy}] [u 0.17]
                square metal1 [expr {$tx + $dx}] [expr {$ty + $dy}] [u 0.35]
            }
        }
        if {[lindex $terminals end 0] eq "out" && [string match *pfet* $name]} {
            foreach well [rects $name nwell] {
                lassign $well wx1 wy1 wx2 wy2
                lappend out_well [list [expr {$wx1 + $dx}] [expr {$wy1 + $dy}] [expr {$wx2 + $dx}] [expr {$wy2 + $dy}]]
            }
        }
        set x [expr {$x + $x2 - $x1 + $gap}]
        set top [expr {max($top, $y + $y2 - $y1)}]
    }

    # one track a net above the row
    set used [concat vdd vss [lmap stub $stubs {lindex $stub 0}]]
    set row_nets [lmap net $nets {if {$net ni $used} continue; set net}]

    # vdd, outer_zero, drive and vss on the lowest tracks, then the nets with the most stubs in the row, whose
    # stubs then cross the fewest tracks; drive's gate stubs on mgain and mbypass set the gain margin at fast_hot
    set stub_count {}
    foreach stub $stubs {dict incr stub_count [lindex $stub 0]}
    set ranked [lmap net $row_nets {if {$net in $shields} continue; list $net [dict get $stub_count $net]}]
    set row_nets [concat [lmap net $shields {if {$net ni $row_nets} continue; set net}] \
        [lmap entry [lsort -integer -decreasing -index 1 $ranked] {lindex $entry 0}]]
    set track_base [expr {$top + $margin}]
    lassign [slots $row_nets] centres slot_count
    set track_y [dict map {net centre} $centres {expr {$track_base + $centre * $track_pitch}}]
    foreach stub $stubs {
        lassign $stub net sx sy kind
        set ty [dict get $track_y $net]
        if {$kind eq "gate"} {
            # the metal3 pad of a stack is stretched upwards to its minimum area
            paint_box metal3 [expr {$sx - [u 0.19]}] [expr {$sy - [u 0.19]}] [expr {$sx + [u 0.19]}] [expr {$sy + [u 0.47]}]
            via 1 $sx $sy
            via 2 $sx $sy
            via 3 $sx $sy
        }
        if {$kind eq "m1"} {
            via 1 $sx $sy
            paint_box metal2 [expr {$sx - [u 0.14]}] $sy [expr {$sx + [u 0.14]}] $ty
            via 2 $sx $ty
        } else {
            paint_box metal4 [expr {$sx - [u 0.16]}] $sy [expr {$sx + [u 0.16]}] $ty
            via 3 $sx $ty
        }
        if {![dict exists $reach $net] || [dict get $reach $net] < $sx} {dict set reach $net $sx}
    }
    set right [tcl::mathfunc::max {*}[dict values $reach]]
    foreach net {vdd vss} {
        if {![dict exists $reach $net]} {dict set reach $net $right}
    }
    dict for {net ty} $track_y {
        set sx [dict get $spine_x $net]
        paint_box metal3 [expr {$sx - [u 0.19]}] [expr {$ty - [u 0.19]}] \
            [expr {[dict get $reach $net] + [u 0.19]}] [expr {$ty + [u 0.17]}]
        via 2 $sx $ty
        dict lappend spans $net $ty

        # vss tracks on both sides, joined to the spine shields and to the vss spine
        if {$net ni $isolated} continue
        set ground_x [dict get $spine_x vss]
        foreach side {-1 1} {
            set gy [expr {$ty + $side * $track_pitch}]
            paint_box metal3 [expr {$sx - $track_pitch - [u 0.19]}] [expr {$gy - [u 0.19]}] \
                [expr {max([dict get $reach $net], $ground_x) + [u 0.19]}] [expr {$gy + [u 0.17]}]
            via 2 [expr {$sx - $track_pitch}] $gy
            via 2 [expr {$sx + $track_pitch}] $gy
            via 2 $ground_x $gy
            dict lappend spans vss $gy
            dict lappend shield_spans $net $gy
        }
    }
    set reach {}
    set y [expr {$track_base + $slot_count * $track_pitch + $margin}]
}

# the wells tied to out become one
if {$out_well ne ""} {
    set x1 [tcl::mathfunc::min {*}[lmap r $out_well {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $out_well {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $out_well {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $out_well {lindex $r 3}]]
    paint_box nwell $x1 $y1 $x2 $y2
}

# vss shields beside the spines of the isolated nets
dict for {net levels} $shield_spans {
    set sx [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    foreach side {-1 1} {
        set gx [expr {$sx + $side * $track_pitch}]
        paint_box metal2 [expr {$gx - [u 0.14]}] [expr {$low - [u 0.16]}] [expr {$gx + [u 0.14]}] [expr {$high + [u 0.16]}]
    }
}

# spines and port labels
dict for {net levels} $spans {
    set sx [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    paint_box metal2 [expr {$sx - [u 0.14]}] [expr {$low - [u 0.16]}] [expr {$sx + [u 0.14]}] [expr {$high + [u 0.16]}]
    box values [expr {$sx - [u 0.14]}] $low [expr {$sx + [u 0.14]}] $low
    label $net c metal2
    # ports numbered in the schematic's order, which the extracted netlist's subcircuit line keeps
    if {$net in $ports} {port make [expr {[lsearch -exact $ports $net] + 1}]}
}

save tsuba_core
gds write tsuba_core.gds
quit -noprompt
