# kreg_core layout

# Every device comes from the kit's generators. Rows of devices sit between tap strips, each row
# with a routing channel above it. A terminal reaches its net's track in that channel by a straight
# metal2 stub, tracks run on metal3, and a net that lives in several channels is joined by a metal4
# strap in the spine left of the rows. Only the three tables below follow the netlist.
#
# Groups that the schematic writes as m=N mult=N, or as repeated instances on the same nets, are
# drawn as N separate fingers of the schematic's unit width. Wider fingers of the same total W
# pass LVS, but the kit's models give them a different current per um, which moves the 40:38
# ratio. layout/merge_units.py folds the extracted units back into m=N mult=N for the benches.

set out build/layout

# Device kinds
array set model {
    nmos sky130_fd_pr__nfet_g5v0d10v5
    pmos sky130_fd_pr__pfet_g5v0d10v5
    nvt  sky130_fd_pr__nfet_05v0_nvt
    mim  sky130_fd_pr__cap_mim_m3_1
}
array set polycont {nmos 0.275 pmos 0.32 nvt 0.275}

# Groups: transistors with total W and finger count, capacitors with plate sizes and unit count.
# Nets are those of the flattened core; only the ports carry labels.
set groups {
    # OTA PMOS reference and bias
    pref     pmos  prefx     isnk      vcc       vcc       20    8    5
    prefc    pmos  isnk      vcasp     prefx     vcc       5     1    1
    pcasd    pmos  vcasp     vcasp     vcc       vcc       5     8    1
    pcasi    nmos  vcasp     isrc      vss       vss       2     8    1
    pn       pmos  pnx       isnk      vcc       vcc       16    8    4
    pnc      pmos  vbn       vcasp     pnx       vcc       4     1    1
    nrefc    nmos  vbn       isrc      nrefc     vss       2     1    1
    nref     nmos  nrefc     vbn       vss       vss       8     4    4
    ncas     nmos  isrc      isrc      vss       vss       2     8    1

    # OTA tail, pair and fold
    tail     pmos  tailx     isnk      vcc       vcc       480   8    120
    tailc    pmos  tail      vcasp     tailx     vcc       120   1    6
    insns    pmos  foldsrc   vttsns    tail      tail      240   1.2  12
    inref    pmos  foldsnk   vref      tail      tail      240   1.2  12
    sinksrc  nmos  foldsrc   vbn       vss       vss       200   4    100
    sinksnk  nmos  foldsnk   vbn       vss       vss       200   4    100
    cassrc   nmos  outsrc    isrc      foldsrc   vss       40    1    2
    cassnk   nmos  outsnk    isrc      foldsnk   vss       40    1    2
    topsrc   pmos  topxsrc   isnk      vcc       vcc       156   8    39
    topsnk   pmos  topxsnk   isnk      vcc       vcc       156   8    39
    topcsrc  pmos  outsrc    vcasp     topxsrc   vcc       39    1    3
    topcsnk  pmos  outsnk    vcasp     topxsnk   vcc       39    1    3

    # rest chain
    risrc    pmos  restdsrc  isnk      vcc       vcc       1     8    1
    rpsrc    nmos  restdsrc  restgsrc  vttsns    vss       12    0.5  2
    lssrc    nmos  vcc       restdsrc  restsrc   vss       2     1    1
    lsisrc   nmos  restsrc   vbn       vss       vss       2     4    1
    frsrc    pmos  vss       restsrc   restgsrc  restgsrc  5     0.5  1
    fisrc    pmos  restgsrc  isnk      vcc       vcc       40    8    10
    clsrc    nmos  vcc       restdsrc  outsrc    vss       2     1    1
    risnk    pmos  restdsnk  isnk      vcc       vcc       1     8    1
    rpsnk    nmos  restdsnk  restgsnk  vss       vss       6     0.5  1
    lssnk    nmos  vcc       restdsnk  restsnk   vss       2     1    1
    lsisnk   nmos  restsnk   vbn       vss       vss       2     4    1
    frsnk    nvt   vcc       restsnk   restgsnk  vss       5     1    1
    fisnk    nmos  restgsnk  vbn       vss       vss       20    4    10
    clsnk    nmos  vcc       restdsnk  outsnk    vss       2     1    1

    # followers
    sfpisf   pmos  gsrc      isnk      vcc       vcc       320   8    80
    sfp      pmos  vss       outsrc    gsrc      gsrc      40    0.5  2
    sfn      nvt   vcc       outsnk    gsnk      vss       40    1    2
    sfnisf   nmos  gsnk      vbn       vss       vss       160   4    80

    # sense replicas and triodes
    rsrc     nmos  sensdsrc  gsrc      vtt       vss       1.2   0.5  1
    mdsrc    pmos  sensdsrc  sensdsrc  vcc       vcc       10    1    1
    mosrc    pmos  senssrc   sensdsrc  vcc       vcc       10    1    1
    dsrc     nmos  senssrc   senssrc   vss       vss       4     2    1
    tsrc     nmos  zsrc      senssrc   vss       vss       4     1    1
    rsnk     nmos  sensdsnk  gsnk      snks      vss       1.2   0.5  1
    mdsnk    pmos  sensdsnk  sensdsnk  vcc       vcc       10    1    1
    mosnk    pmos  senssnk   sensdsnk  vcc       vcc       10    1    1
    dsnk     nmos  senssnk   senssnk   vss       vss       4     2    1
    tsnk     nmos  zsnk      senssnk   vss       vss       1.1   1    1

    # capacitors: top plate, bottom plate, w, l, units (each unit w by l/units)
    cdp      mim   isnk      vcc       30    33    2
    cdn      mim   vbn       vss       30    33    2
    cdc      mim   isrc      vss       30    33    2
    cdpc     mim   vcasp     vcc       30    33    2
    cdsrc    mim   restdsrc  vss       15    15    1
    cdsnk    mim   restdsnk  vss       15    15    1
}

# Rows, bottom to top: kind, then segments of body net and tokens. A token is a group (one
# finger), group*k (one device of k fingers on shared diffusion), {mix group n ...} (single
# fingers interdigitated), or dummy (a copy of its neighbour finger with every terminal on the
# body). Each PMOS segment has a well of its own. A block (kind, body, fingers a row, tokens)
# cuts one interdigitated sequence into rows with a dummy at each row end.
set rows {
    {mim  {- {cdp cdn cdc cdpc cdsrc cdsnk}}}
    {nmos {vss {{mix cassrc 2 cassnk 2} nrefc pcasi ncas lssrc clsrc lssnk clsnk
                tsrc tsnk dsrc dsnk rpsrc*2 rpsnk rsrc rsnk}}}
    {nvt  {vss {sfn*2 frsnk}}}
    {block nmos vss 36 {{mix sinksrc 100 sinksnk 100 nref 4}}}
    {block nmos vss 36 {{mix sfnisf 80 fisnk 10 lsisrc 1 lsisnk 1}}}
    {pmos {vcc {tailc*6 {mix topcsrc 3 topcsnk 3} prefc pnc pcasd mdsrc mosrc mdsnk mosnk}}
          {gsrc {sfp*2}} {restgsrc {frsrc}}}
    {block pmos vcc 22 {{mix tail 120 topsrc 39 topsnk 39 pn 4 pref 5}}}
    {block pmos vcc 22 {{mix sfpisf 80 fisrc 10 risrc 1 risnk 1}}}
    {pmos {tail {dummy insns*3 inref*3 inref*3 insns*3 dummy}}}
    {pmos {tail {dummy inref*3 insns*3 insns*3 inref*3 dummy}}}
}

set ports {vcc vss vref vttsns vtt snks isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk}

# Spacings in um
set cellgap 0.8
set seggap 5.0
set tapgap 0.6
set wellmargin 1.0
set trackpitch 0.8
set trackwidth 0.4
set strappitch 1.2
set strapwidth 0.6
set stubwidth 0.2
set minchannel 4.0

# Snap to the 5 nm grid
proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Read the group table
set groupnames {}
foreach line [split $groups \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]
    set kind [lindex $line 1]
    if {$kind eq "mim"} {
        lassign $line name kind top bottom w l units
        set group($name) [list mim $top $bottom $w $l $units]
    } else {
        lassign $line name kind d gate s b w l fingers
        set group($name) [list $kind $d $gate $s $b $w $l $fingers]
    }
    set used($name) 0
    lappend groupnames $name
}

# Spread single fingers of several groups evenly along a row
proc mix {spec} {
    set total 0
    foreach {name count} $spec {
        set placed($name) 0
        incr total $count
    }
    set order {}
    for {set t 1} {$t <= $total} {incr t} {
        set best ""
        foreach {name count} $spec {
            set lag [expr {double($t) * $count / $total - $placed($name)}]
            if {$placed($name) < $count && ($best eq "" || $lag > $bestlag + 1e-9)} {
                set best $name
                set bestlag $lag
            }
        }
        incr placed($best)
        lappend order $best
    }
    return $order
}

# Expand a segment's tokens into devices: {group fingers}
proc expand {tokens} {
    set devices {}
    foreach token $tokens {
        if {[lindex $token 0] eq "mix"} {
            foreach name [mix [lrange $token 1 end]] {
                lappend devices [list $name 1]
            }
        } elseif {[regexp {^(\w+)\*(\d+)$} $token -> name k]} {
            lappend devices [list $name $k]
        } else {
            lappend devices [list $token 1]
        }
    }
    return $devices
}

# Place one generated cell with its lower left corner at x y; return its name and bbox
proc place {device params x y} {
    global cellof serial
    set key "$device $params"
    set name d[incr serial]
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    if {[info exists cellof($key)]} {
        getcell $cellof($key)
        identify $name
    } else {
        magic::gencell sky130::$device $name {*}$params
        set cellof($key) [instance list celldef $name]
    }
    select cell $name
    return [concat [list $name] [box values]]
}

# Cut blocks into rows
set expanded {}
foreach row $rows {
    if {[lindex $row 0] ne "block"} {
        lappend expanded $row
        continue
    }
    lassign $row - kind body perrow tokens
    set sequence {}
    foreach device [expand $tokens] {
        lassign $device name nf
        lappend sequence [expr {$nf == 1 ? $name : "$name*$nf"}]
    }
    for {set i 0} {$i < [llength $sequence]} {incr i $perrow} {
        set chunk [lrange $sequence $i [expr {$i + $perrow - 1}]]
        lappend expanded [list $kind [list $body [concat dummy $chunk dummy]]]
    }
}
set rows $expanded

# Start the top cell
load kreg_core -silent
units microns
snap internal
drc off

set terminals {}
set channels {}
set y 0.0

# Draw the rows
foreach row $rows {
    set kind [lindex $row 0]
    set segments [lrange $row 1 end]
    set rowterms {}
    set x 0.0
    set ybase $y

    if {$kind eq "mim"} {
        set top $ybase
        foreach name [lindex $segments 0 1] {
            lassign $group($name) - ctop cbottom w l units
            set ul [expr {double($l) / $units}]
            for {set u 0} {$u < $units} {incr u} {
                lassign [place $model(mim) [list w $w l [g $ul] nx 1 ny 1] $x $ybase] inst llx lly urx ury
                # top plate and bottom plate contact bar, both on metal4
                lappend rowterms [list $ctop [g [expr {$llx + 0.2 + $w / 2.0}]] [expr {$ury - 0.6}] m4 0.6]
                lappend rowterms [list $cbottom [g [expr {$urx - 0.26}]] [expr {$ury - 0.6}] m4 0.48]
                set x [expr {$urx + 2.0}]
                set top [expr {max($top, $ury)}]
            }
            incr used($name) $units
        }
        # keep the channel clear of the plates
        set rowtop [expr {$top + 1.5}]
    } else {
        # place devices bottom aligned, then centre them on the row
        set devy [expr {$ybase + 0.41 + $tapgap}]
        set placed {}
        set height 0.0
        foreach segment $segments {
            lassign $segment body tokens
            set devices [expand $tokens]
            set x0 $x
            set x [expr {$x + 1.0}]
            set list {}
            foreach device $devices {
                lassign $device name nf
                if {$name eq "dummy"} {
                    set neighbour [expr {[llength $list] == 0 ? [lindex $devices 1 0] : [lindex $list end 0]}]
                    lassign $group($neighbour) dkind - - - - w l fingers
                    set wf [expr {double($w) / $fingers}]
                    set nets [list $body $body $body]
                } else {
                    lassign $group($name) dkind d gate s b w l fingers
                    if {$b ne $body && $b ne "vss"} {
                        error "$name has its body on $b, not on the segment's $body"
                    }
                    set wf [expr {double($w) / $fingers}]
                    set nets [list $d $gate $s]
                    incr used($name) $nf
                }
                set params [list w [g $wf] l $l nf $nf m 1 guard 0]
                lassign [place $model($dkind) $params $x $devy] inst llx lly urx ury
                lappend list [list $name $inst $dkind $wf $l $nf $nets $llx $lly $urx $ury]
                set height [expr {max($height, $ury - $lly)}]
                set x [expr {$urx + $::cellgap}]
            }
            set x1 [expr {$x - $::cellgap + 0.5}]
            lappend placed [list $body $x0 $x1 $list]
            set x [expr {$x1 + $seggap}]
        }

        set centre [expr {$devy + $height / 2.0}]
        set striplow [expr {$ybase + 0.205}]
        set striphigh [expr {$devy + $height + $tapgap + 0.205}]
        foreach segment $placed {
            lassign $segment body x0 x1 list

            # centre each device and record its terminals
            foreach entry $list {
                lassign $entry name inst dkind wf l nf nets llx lly urx ury
                set shift [g [expr {$centre - ($lly + $ury) / 2.0}]]
                select cell $inst
                if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
                set cx [expr {($llx + $urx) / 2.0}]
                set cy [expr {($lly + $ury) / 2.0 + $shift}]
                set pitch [expr {$l + 0.29}]
                lassign $nets d gate s
                for {set k 0} {$k <= $nf} {incr k} {
                    set cxk [g [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
                    set net [expr {$k % 2 == 0 ? $d : $s}]
                    lappend rowterms [list $net $cxk [expr {$cy + $wf / 2.0 - 0.2}] v $::stubwidth]
                }
                for {set k 0} {$k < $nf} {incr k} {
                    set gx [g [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]]
                    lappend rowterms [list $gate $gx [g [expr {$cy + $wf / 2.0 + $polycont($dkind)}]] h $::stubwidth]
                }
            }

            # tap strips below and above, tied at the segment's left end
            if {$kind eq "pmos"} {
                set diff mvnsd
                set cont mvnsc
            } else {
                set diff mvpsd
                set cont mvpsc
            }
            set length [expr {$x1 - $x0}]
            foreach ys [list $striplow $striphigh] {
                box values [g [expr {($x0 + $x1) / 2.0}]]um [g $ys]um [g [expr {($x0 + $x1) / 2.0}]]um [g $ys]um
                sky130::draw_contact [g [expr {$length - 0.24}]] 0 0.12 0.08 0.17 $diff $cont li horz
                set px [expr {$x0 + 0.4}]
                rect li [expr {$px - 0.165}] [expr {$ys - 0.165}] [expr {$px + 0.165}] [expr {$ys + 0.165}]
                rect mcon [expr {$px - 0.085}] [expr {$ys - 0.085}] [expr {$px + 0.085}] [expr {$ys + 0.085}]
                rect m1 [expr {$px - 0.175}] [expr {$ys - 0.175}] [expr {$px + 0.175}] [expr {$ys + 0.175}]
                via1 $px $ys
            }
            lappend rowterms [list $body [g [expr {$x0 + 0.4}]] $striplow v $::stubwidth]

            # one well for each PMOS segment
            if {$kind eq "pmos"} {
                rect nwell [expr {$x0 - $wellmargin}] [expr {$striplow - 0.205 - $wellmargin}] \
                    [expr {$x1 + $wellmargin}] [expr {$striphigh + 0.205 + $wellmargin}]
            }
        }
        set rowtop [expr {$striphigh + 0.205 + $wellmargin}]
    }

    # routing channel above the row, one track for each net
    set nets {}
    foreach term $rowterms {
        if {[lsearch -exact $nets [lindex $term 0]] < 0} {lappend nets [lindex $term 0]}
    }
    set chbase [expr {$rowtop + 0.6}]
    set tracky {}
    set i 0
    foreach net $nets {
        dict set tracky $net [g [expr {$chbase + 0.5 + $i * $trackpitch}]]
        incr i
    }
    set chtop [expr {max($chbase + $minchannel, $chbase + 1.0 + $i * $trackpitch)}]
    lappend channels [list $tracky $rowterms]
    set y [expr {$chtop + 1.5}]
}

foreach name $groupnames {
    set expected [expr {[lindex $group($name) 0] eq "mim" ? [lindex $group($name) 5] : [lindex $group($name) 7]}]
    if {$used($name) != $expected} {
        error "$name: $used($name) fingers or units drawn, $expected in the table"
    }
}

# Find the nets that need a strap
set strapped {}
set count {}
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] {
        dict incr count $net
    }
}
set s 0
foreach net [dict keys $count] {
    if {[dict get $count $net] > 1} {
        dict set strapped $net [g [expr {-2.0 - $s * $strappitch}]]
        incr s
    }
}

# Draw stubs and tracks
set hw [expr {$trackwidth / 2.0}]
foreach channel $channels {
    lassign $channel tracky rowterms
    dict for {net ty} $tracky {
        set xs {}
        foreach term $rowterms {
            lassign $term tnet tx ty0 layer width
            if {$tnet ne $net} continue
            lappend xs $tx
            if {$layer ne "m4"} {
                via1 $tx $ty0 $layer
                rect m2 [expr {$tx - $width / 2.0}] $ty0 [expr {$tx + $width / 2.0}] [expr {$ty + 0.185}]
                via2 $tx $ty
            } else {
                rect m4 [expr {$tx - $width / 2.0}] $ty0 [expr {$tx + $width / 2.0}] [expr {$ty + 0.3}]
                via3 $tx $ty
            }
        }
        if {[dict exists $strapped $net]} {
            lappend xs [dict get $strapped $net]
        }
        set xlow [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xhigh [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $xlow + 1.0)}]
        rect m3 $xlow [expr {$ty - $hw}] $xhigh [expr {$ty + $hw}]
        lappend trackof($net) [list $xlow $ty]
    }
}

# Draw straps in the spine
dict for {net sx} $strapped {
    set ys {}
    foreach track $trackof($net) {
        lappend ys [lindex $track 1]
        via3 $sx [lindex $track 1]
    }
    rect m4 [expr {$sx - $strapwidth / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$sx + $strapwidth / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Label the ports on their first track
foreach port $ports {
    if {![info exists trackof($port)]} {
        error "port $port has no track"
    }
    lassign [lindex $trackof($port) 0] tx ty
    set lx [expr {$tx + 0.06}]
    box values [g $lx]um [g $ty]um [g $lx]um [g $ty]um
    label $port c m3
}

# Write the views
file mkdir $out
select top cell
cd $out
writeall force {*}[cellname list children kreg_core] kreg_core
gds write kreg_core.gds
puts "kreg_core: [llength [cellname list children kreg_core]] device cells written to $out"
quit -noprompt
