# kreg_core layout

# Every device comes from the kit's generators. Rows of devices sit between tap strips, each row
# with a routing channel above it. A terminal reaches its net's track in that channel by a straight
# metal2 stub, tracks run on metal3, and a net that lives in several channels is joined by a metal4
# strap in the spine left of the rows. Only the tables below follow the netlist.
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
# Nets are those of the flattened core; only the ports carry labels. Each level of a stacked
# unit is a group of its own, and its inner nets are ordinary nets. Where a group is drawn as
# devices of an even number of fingers, its drain and source may be written the other way round,
# so that the signal node takes the inner columns.
set groups {
    # OTA bias lines
    pb2      pmos  isnk      isnk      vcc       vcc       8      2     1
    pn2      pmos  vbn2      isnk      vcc       vcc       8      2     1
    nb2      nmos  vbn2      vbn2      vss       vss       4      2     1
    pcn      pmos  vcasn     isnk      vcc       vcc       8      2     1
    ncd1     nmos  vcasn     vcasn     vcd2      vss       8      2     4
    ncd2     nmos  vcd2      vcasn     vcd3      vss       8      20    4
    ncd3     nmos  vcd3      vcasn     vss       vss       8      20    4
    ncp      nmos  vcasp     vbn2      vss       vss       4      2     1
    pcasd    pmos  vcasp     vcasp     vcc       vcc       4      16    1

    # NMOS reference and the NMOS to PMOS ratio
    nrefc    nmos  isrc      vcasn     nrefx     vss       24     1     4
    nref1    nmos  nrefx     isrc      nref2     vss       96     2     48
    nref2    nmos  nref2     isrc      nref3     vss       96     20    48
    nref3    nmos  nref3     isrc      vss       vss       96     20    48
    setc     nmos  vbp       vcasn     setx      vss       48     1     8
    set1     nmos  setx      isrc      set2      vss       192    2     96
    set2     nmos  set2      isrc      set3      vss       192    20    96
    set3     nmos  set3      isrc      vss       vss       192    20    96
    pdc      pmos  vbp       vcasp     pdx       vcc       48     1     8
    pd1      pmos  pdx       vbp       pd2       vcc       192    17.5  96
    pd2      pmos  pd2       vbp       vcc       vcc       192    17.5  96

    # tail and input pair
    tail1    pmos  tailx     vbp       tail2     vcc       288    17.5  144
    tail2    pmos  tail2     vbp       vcc       vcc       288    17.5  144
    tailc    pmos  tail      vcasp     tailx     vcc       72     1     8
    insns    pmos  foldsrc   vttsns    tail      tail      400    0.5   40
    inref    pmos  foldsnk   vref      tail      tail      400    0.5   40

    # fold groups, their cascodes, pull-up groups and output cascodes
    fsrc1    nmos  fsrc2     isrc      foldsrc   vss       264    2     132
    fsrc2    nmos  fsrc2     isrc      fsrc3     vss       264    20    132
    fsrc3    nmos  fsrc3     isrc      vss       vss       264    20    132
    fsnk1    nmos  fsnk2     isrc      foldsnk   vss       264    2     132
    fsnk2    nmos  fsnk2     isrc      fsnk3     vss       264    20    132
    fsnk3    nmos  fsnk3     isrc      vss       vss       264    20    132
    cassrc   nmos  outsrc    vcasn     foldsrc   vss       30     1     2
    cassnk   nmos  outsnk    vcasn     foldsnk   vss       30     1     2
    usrc1    pmos  usrcx     vbp       usrc2     vcc       114    17.5  57
    usrc2    pmos  usrc2     vbp       vcc       vcc       114    17.5  57
    usnk1    pmos  usnkx     vbp       usnk2     vcc       114    17.5  57
    usnk2    pmos  usnk2     vbp       vcc       vcc       114    17.5  57
    ucsrc    pmos  usrcx     vcasp     outsrc    vcc       28.5   1     2
    ucsnk    pmos  usnkx     vcasp     outsnk    vcc       28.5   1     2

    # source rest chain
    irsrc1   pmos  restdsrc  vbp       risrc2    vcc       2      17.5  1
    irsrc2   pmos  risrc2    vbp       vcc       vcc       2      17.5  1
    rpsrc    nmos  rcsrc     restgsrc  vttsns    vss       36     0.5   6
    rcsrc    nvt   restdsrc  restgsrc  rcsrc     vss       6      1     1
    bdsrc    pmos  bdrsrc    bdrsrc    vcc       vcc       8      1     1
    bsrc     nvt   bdrsrc    restdsrc  restasrc  vss       8      2     1
    bisrc1   nmos  restasrc  isrc      rbsrc2    vss       6      2     3
    bisrc2   nmos  rbsrc2    isrc      rbsrc3    vss       6      20    3
    bisrc3   nmos  rbsrc3    isrc      vss       vss       6      20    3
    nsrc     nvt   vcc       restasrc  restlssrc vss       0.75   2     1
    nisrc    nmos  restlssrc vbn2      vss       vss       8      2     2
    frsrc    pmos  vss       restlssrc restgsrc  restgsrc  5      0.5   1
    fisrc    pmos  restgsrc  isnk      vcc       vcc       16     2     2
    clsrc    nvt   cdsrc     restdsrc  outsrc    vss       8      2     1
    cdrsrc   pmos  cdsrc     cdsrc     vcc       vcc       8      1     1
    bmsrc    pmos  bxsnk     cdsrc     vcc       vcc       8      1     1
    btsnk    nmos  bxsnk     vbn2      vss       vss       8      2     2
    bisnk    nmos  bxsnk     bxsnk     outsnk    vss       4      1     1

    # sink rest chain
    irsnk1   pmos  restdsnk  vbp       risnk2    vcc       2      17.5  1
    irsnk2   pmos  risnk2    vbp       vcc       vcc       2      17.5  1
    rpsnk    nmos  rcsnk     restgsnk  vss       vss       48     0.5   8
    rcsnk    nvt   restdsnk  vttsns    rcsnk     vss       6      1     1
    bdsnk    pmos  bdrsnk    bdrsnk    vcc       vcc       8      1     1
    bsnk     nvt   bdrsnk    restdsnk  restasnk  vss       8      2     1
    bisnk1   nmos  restasnk  isrc      rbsnk2    vss       6      2     3
    bisnk2   nmos  rbsnk2    isrc      rbsnk3    vss       6      20    3
    bisnk3   nmos  rbsnk3    isrc      vss       vss       6      20    3
    nsnk     nvt   vcc       restasnk  restlssnk vss       2      1     1
    nisnk    nmos  restlssnk vbn2      vss       vss       8      2     2
    frsnk    nvt   vcc       restlssnk restgsnk  vss       10     1     1
    fisnk    nmos  restgsnk  vbn2      vss       vss       16     2     4
    clsnk    nvt   cdsnk     restdsnk  outsnk    vss       8      2     1
    cdrsnk   pmos  cdsnk     cdsnk     vcc       vcc       8      1     1
    bmsnk    pmos  bxsrc     cdsnk     vcc       vcc       8      1     1
    btsrc    nmos  bxsrc     vbn2      vss       vss       8      2     2
    bisrc    nmos  bxsrc     bxsrc     outsrc    vss       4      1     1

    # level shifts and followers
    nssrc    nvt   vcc       outsrc    lssrc     vss       1.5    2     2
    nissrc   nmos  lssrc     vbn2      vss       vss       16     2     4
    isfp     pmos  gsrc      isnk      vcc       vcc       128    2     16
    sfp      pmos  vss       lssrc     gsrc      gsrc      40     0.5   8
    nssnk    nvt   vcc       outsnk    lssnk     vss       4      1     2
    nissnk   nmos  lssnk     vbn2      vss       vss       16     2     4
    sfn      nvt   vcc       lssnk     gsnk      vss       80     1     8
    isfn     nmos  gsnk      vbn2      vss       vss       128    2     32

    # sense replicas and triodes
    rsrc     nmos  sensdsrc  gsrc      vtt       vss       1.2    0.5   1
    mdsrc    pmos  sensdsrc  sensdsrc  vcc       vcc       10     1     1
    mosrc    pmos  senssrc   sensdsrc  vcc       vcc       10     1     1
    dsrc     nmos  senssrc   senssrc   vss       vss       4      2     1
    tsrc     nmos  zsrc      senssrc   vss       vss       4      1     1
    rsnk     nmos  sensdsnk  gsnk      snks      vss       1.5    0.5   1
    mdsnk    pmos  sensdsnk  sensdsnk  vcc       vcc       10     1     1
    mosnk    pmos  senssnk   sensdsnk  vcc       vcc       10     1     1
    dsnk     nmos  senssnk   senssnk   vss       vss       4      2     1
    tsnk     nmos  zsnk      senssnk   vss       vss       2.2    1     1

    # capacitors: top plate, bottom plate, w, l, units (each unit w by l/units)
    cdn      mim   vcasn     vss       30     67.5  3
    cdp      mim   vcasp     vcc       30     67.5  3
    cdsrc    mim   restdsrc  vss       30     60    2
    cdsnk    mim   restdsnk  vss       30     30    1
    cr       mim   rel       vss       30     67.5  3
    crb      mim   relb      vss       30     30    1
    cd       mim   outsrc    drvg      22     22    1
    cvb      mim   vb        vss       20     20    1

    # start-up hold
    dp       pmos  rdy       vbp       vcc       vcc       4      1     1
    dn1      nmos  rdy       vcc       dn2       vss       0.42   20    1
    dn2      nmos  dn2       vcc       dn3       vss       0.42   20    1
    dn3      nmos  dn3       vcc       dn4       vss       0.42   20    1
    dn4      nmos  dn4       vcc       vss       vss       0.42   20    1
    hu       pmos  hold      rdy       vcc       vcc       1      4     1
    hd       nmos  hold      rdy       vss       vss       1      4     1
    rsu      pmos  rel       rdy       vcc       vcc       4      1     1
    rsf      nmos  rel       rdy       rfd       vss       2      1     1
    rsfd     nmos  rfd       rfd       vss       vss       2      1     1
    rsd      nmos  rel       vbn2      vss       vss       1      6     1
    hsrc     nmos  outsrc    hold      vss       vss       4      1     1
    hsnk     nmos  outsnk    hold      vss       vss       4      1     1
    kp       pmos  kp        isnk      vcc       vcc       40     2     5
    ks       pmos  isrc      rdy       kp        vcc       4      1     1
    kn       nmos  kn        isrc      vss       vss       10     2     1
    kd       nmos  vbp       hold      kn        vss       4      1     1
    hgsrc    nmos  gsrc      rel       vss       vss       100    0.5   10
    hgsnk    nmos  gsnk      rel       vss       vss       10     0.5   1
    href     nmos  vref      rel       vss       vss       60     0.5   6
    rbu      pmos  relb      rel       vcc       vcc       0.42   20    1
    rbd      nmos  relb      rel       vss       vss       4      1     1

    # handover drive
    pd       pmos  drvg      drvg      vcc       vcc       0.5    1     1
    po       pmos  vcc       drvg      outsnk    vcc       12     1     12
    cl       pmos  vss       vb        drvg      vcc       4      1     2
    ib       pmos  drvg      r1        vcc       vcc       4      1     8
    r1       pmos  r1        r1        vcc       vcc       4      1     8
    r2       pmos  vb        vb        r1        vcc       38     1     19
    ri1      nmos  vb        isrc      ri2       vss       0.5    2     1
    ri2      nmos  ri2       isrc      ri3       vss       0.5    20    1
    ri3      nmos  ri3       isrc      ri4       vss       0.5    20    1
    ri4      nmos  ri4       isrc      vss       vss       0.5    20    1
    off      pmos  drvg      relb      vcc       vcc       2      1     1
}

# Rows, bottom to top: kind, then segments of body net and tokens. A token is a group (one finger),
# group*k (one device of k fingers on shared diffusion), group* (one device of all the group's
# fingers), {mix group n ...} (group devices interdigitated, where a group may be written group*k,
# and n written * for all its fingers), or dummy (a copy of its neighbour finger with every terminal
# on the body). Each PMOS segment has a well of its own. A block (kind, body, devices a row, tokens)
# cuts one interdigitated sequence into rows with a dummy at each row end. The short top devices of
# the fold stacks stand in rows of one side each, in the order src snk snk src, so each fold node
# runs along two rows, not four; the long levels below them, which set the ratio, are
# interdigitated. The signal path (fold tops, pair, cascodes, level shifts, followers and clamps)
# sits in the middle rows, between the long NMOS groups below and the long PMOS groups above, so its
# nodes stay short. The rest chains' replicas, the short top devices of their buffer sinks and their
# level-shift and follower sinks stand in the row under the native buffers, so the replica loops'
# nodes stay short too. In the row of the output cascodes the output nets come first, and in every
# channel each output's neighbour tracks are its own fold node and level shift, not the other
# output. The bias and hold devices share the rows of the setter and reference tops, left of them,
# so their own tracks stay short.
#
# The handover drive's output mirror, clamp and replica stack have a short row under the output
# cascodes: in their 15 um tall row the mirror's twelve gate stubs ran beside its outsnk stubs and
# put 20 fF between drvg and outsnk. Its coupling capacitor stands in a MIM row of its own just
# under the mirror, because in the MIM row at the top the route put 190 fF on outsrc.
set rows {
    {block nmos vss 36 {{mix fsrc2 132 fsnk2 132 fsrc3 132 fsnk3 132 set2 96 set3 96
                              nref2 48 nref3 48 bisrc2 3 bisrc3 3 bisnk2 3 bisnk3 3}}}
    {nmos {vss {nrefc*4 setc*8 nb2 ncp ncd1*4 ncd2*4 ncd3*4}} {vss {dummy {mix set1 48 nref1 24} dummy}}}
    {nmos {vss {dn1 dn2 dn3 dn4 hd rsf rsfd rsd rbd* kn kd hgsrc*10 hgsnk href*6}} {vss {dummy {mix set1 48 nref1 24} dummy}}}
    {nmos {vss {dummy {mix fsrc1*2 33} dummy}}}
    {nmos {vss {dummy {mix fsnk1*2 33} dummy}}}
    {nmos {vss {dummy {mix fsnk1*2 33} dummy}}}
    {nmos {vss {dummy {mix fsrc1*2 33} dummy}}}
    {pmos {tail {dummy insns*10 inref*10 inref*10 insns*10 dummy}}}
    {pmos {tail {dummy inref*10 insns*10 insns*10 inref*10 dummy}}}
    {nmos {vss {cassrc*2 cassnk*2 bisrc bisnk hsrc hsnk nissrc*4 nissnk*4 isfn*32 btsrc*2 btsnk*2 rsrc rsnk ri1* ri2* ri3* ri4*}}}
    {nvt  {vss {nssrc*2 clsrc nssnk*2 clsnk sfn*8}}}
    {mim  {- {cd cvb}}}
    {pmos {vcc {po* pd* off* cl* r2* r1* ib*}}}
    {pmos {vcc {ucsrc*2 ucsnk*2 isfp*16}} {gsrc {sfp*8}}}
    {nmos {vss {rpsrc*6 bisrc1*3 nisrc*2 rpsnk*8 bisnk1*3 nisnk*2 fisnk*4 dsrc tsrc dsnk tsnk}}}
    {nvt  {vss {rcsrc bsrc nsrc rcsnk bsnk nsnk frsnk}}}
    {pmos {vcc {tailc*8 pdc*8 pb2 pn2 pcn pcasd mdsrc mosrc mdsnk mosnk bdsrc bdsnk
                cdrsrc cdrsnk bmsrc bmsnk fisrc*2 dp hu rsu rbu* kp*5 ks}} {restgsrc {frsrc}}}
    {block pmos vcc 40 {{mix tail1 144 tail2 144 pd1 96 pd2 96 usrc1 57 usrc2 57 usnk1 57 usnk2 57
                              irsrc1 1 irsrc2 1 irsnk1 1 irsnk2 1}}}
    {mim  {- {cdn cdp cdsrc cdsnk cr crb}}}
}

# Nets whose straps sit next to the rows, so their tracks stay short
set near {foldsrc outsrc lssrc gsrc foldsnk outsnk lssnk gsnk drvg}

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
    set spec [whole $spec]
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

# Turn counts written as * into the group's fingers, in devices of k fingers and one of the rest
proc whole {spec} {
    set resolved {}
    foreach {name count} $spec {
        if {$count ne "*"} {
            lappend resolved $name $count
            continue
        }
        if {![regexp {^(\w+)\*(\d+)$} $name -> base k]} {
            set base $name
            set k 1
        }
        set fingers [lindex $::group($base) 7]
        lappend resolved $name [expr {$fingers / $k}]
        set rest [expr {$fingers % $k}]
        if {$rest == 1} {
            lappend resolved $base 1
        } elseif {$rest > 1} {
            lappend resolved $base*$rest 1
        }
    }
    return $resolved
}

# Expand a segment's tokens into devices: {group fingers}
proc expand {tokens} {
    set devices {}
    foreach token $tokens {
        if {[lindex $token 0] eq "mix"} {
            foreach name [mix [lrange $token 1 end]] {
                if {[regexp {^(\w+)\*(\d+)$} $name -> base k]} {
                    lappend devices [list $base $k]
                } else {
                    lappend devices [list $name 1]
                }
            }
        } elseif {[regexp {^(\w+)\*(\d+)$} $token -> name k]} {
            lappend devices [list $name $k]
        } elseif {[regexp {^(\w+)\*$} $token -> name]} {
            lappend devices [list $name [lindex $::group($name) 7]]
        } else {
            lappend devices [list $token 1]
        }
    }
    return $devices
}

# Place one generated cell with its lower left corner at x y; return its name and bbox
# Magic names a generated cell by a short hash of its parameter values, and two sizes can share a
# name (w 2 nf 2 and w 6 nf 1 at l 1), so the second would be drawn into the first cell. Each new
# cell is renamed at once.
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
        set cellof($key) ${device}_[array size cellof]
        cellname rename [instance list celldef $name] $cellof($key)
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
set rownumber 0
foreach row $rows {
    set kind [lindex $row 0]
    set segments [lrange $row 1 end]
    puts "kreg_core: row [incr rownumber] of [llength $rows], $kind"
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
    # signal nets first, on the shortest stubs, each with a free track above it
    foreach net $near {
        if {[lsearch -exact $nets $net] < 0} continue
        dict set tracky $net [g [expr {$chbase + 0.5 + $i * $trackpitch}]]
        incr i 2
    }
    foreach net $nets {
        if {[dict exists $tracky $net]} continue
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
set order [concat $near [dict keys $count]]
foreach net $order {
    if {[dict exists $strapped $net] || ![dict exists $count $net]} continue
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
        set lastx -1e9
        foreach term [lsort -real -index 1 $rowterms] {
            lassign $term tnet tx ty0 layer width
            if {$tnet ne $net} continue
            lappend xs $tx
            if {$layer ne "m4"} {
                via1 $tx $ty0 $layer
                rect m2 [expr {$tx - $width / 2.0}] $ty0 [expr {$tx + $width / 2.0}] [expr {$ty + 0.185}]
                # join stubs closer than the via2 spacing on metal2
                if {$tx - $lastx < 0.6} {
                    rect m2 [expr {$lastx - 0.14}] [expr {$ty - 0.185}] [expr {$tx + 0.14}] [expr {$ty + 0.185}]
                } else {
                    via2 $tx $ty
                }
                set lastx $tx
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

# Magic refuses a command over 2048 characters, so the device cells are written twenty at a time.
set children [cellname list children kreg_core]
for {set i 0} {$i < [llength $children]} {incr i 20} {
    writeall force {*}[lrange $children $i [expr {$i + 19}]]
}
writeall force kreg_core
gds write kreg_core.gds
puts "kreg_core: [llength [cellname list children kreg_core]] device cells written to $out"
quit -noprompt
