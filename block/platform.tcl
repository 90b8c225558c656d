#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# platform.tcl : writes the agtile OpenROAD platform from the kit's
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech template.tcl]
source [file join $here .. tech files.tcl]

namespace eval platform {
    variable generator block/platform.tcl

    # kit files taken as they are, source and copy name
    variable copied {
        lef/sg13g2_tech.lef     lef/sg13g2_tech.lef
        sg13g2.lyp              sg13g2.lyp
        sg13g2.map              sg13g2.map
        setRC.tcl               setRC.tcl
        fastroute.tcl           fastroute.tcl
        IHP_rcx_patterns.rules  rcx_patterns.rules
        fill.json               fill.json
    }

    # kit tracks kept for the layers above Metal2
    variable upper_tracks {
        Metal3    {0.0  0.48 0.0  0.48}
        Metal4    {0.0  0.42 0.0  0.42}
        Metal5    {0.0  3.48 0.0  0.48}
        TopMetal1 {1.46 2.28 1.46 2.28}
        TopMetal2 {2.0  4.0  2.0  4.0}
    }

    # supply ring in the core margin
    variable ring_layers  {Metal5 Metal4}
    variable ring_width   0.60
    variable ring_spacing 0.42
    variable ring_offset  0.42
}

# ------------------------------------------------------------------
# copied kit files
# ------------------------------------------------------------------

proc platform::copy_kit {kit out} {
    variable copied
    foreach {source target} $copied {
        set from [file join $kit $source]
        if {![file readable $from]} {
            error "platform: kit file $from is missing"
        }
        file mkdir [file dirname [file join $out $target]]
        file copy -force $from [file join $out $target]
    }
}

# The flow writes its own .lyt into the run's objects folder, so the
# layer properties and the map must be named by absolute path.
proc platform::write_lyt {kit out} {
    set text [files::read_text [file join $kit sg13g2.lyt] platform]
    set lyp [file join $out sg13g2.lyp]
    set map [file join $out sg13g2.map]
    foreach {pattern replacement} [list \
            {<layer-properties_file>[^<]*</layer-properties_file>} \
            "<layer-properties_file>$lyp</layer-properties_file>" \
            {<map-file>[^<]*</map-file>} \
            "<map-file>$map</map-file>"] {
        if {[regsub -all $pattern $text $replacement text] == 0} {
            error "platform: kit .lyt has no match for $pattern"
        }
    }
    files::write_text [file join $out sg13g2.lyt] $text
}

# ------------------------------------------------------------------
# written files
# ------------------------------------------------------------------

proc platform::banner {name description} {
    variable generator
    set rule "# [string repeat - 66]"
    return "$rule\n# $name : $description\n# written by $generator from the kit platform and tech/template.tcl\n$rule\n"
}

proc platform::config_mk {} {
    set site $template::site_name
    set tap  $template::tap_cell
    return [banner config.mk "agtile platform for OpenROAD-flow-scripts"][string map \
            [list @SITE@ $site @TAP@ $tap] {
export PROCESS = ihp-sg13g2

# ------------------------------------------------------------------
# agtile views
# ------------------------------------------------------------------

AGTILE_BUILD := $(abspath $(PLATFORM_DIR)/../..)

export TECH_LEF        = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(AGTILE_BUILD)/lef/@SITE@.lef
export ADDITIONAL_LEFS += $(sort $(filter-out %/@SITE@.lef,$(wildcard $(AGTILE_BUILD)/lef/*.lef)))

export TYP_LIB_FILES  ?= $(AGTILE_BUILD)/lib/agtile_tt_1p20V_25C.lib
export SLOW_LIB_FILES ?= $(AGTILE_BUILD)/lib/agtile_ss_1p08V_125C.lib
export LIB_FILES      ?= $(TYP_LIB_FILES)
export CORNERS        ?= typ slow
export GDS_FILES      ?= $(sort $(wildcard $(AGTILE_BUILD)/gds/*.gds))

# ------------------------------------------------------------------
# cells the flow may add
# ------------------------------------------------------------------

export PLACE_SITE     = @SITE@
export TAP_CELL_NAME  = @TAP@
export FILL_CELLS    ?= ag_fill
export DONT_USE_CELLS += @TAP@ ag_fill

# Constants map to ag_tiehl. The test block instantiates its tie cell
# and every signal net is held, so tie fanout repair is skipped.
export TIEHI_CELL_AND_PORT = ag_tiehl HI
export TIELO_CELL_AND_PORT = ag_tiehl LO
export SKIP_REPAIR_TIE_FANOUT = 1

# The library has no antenna diode, so antenna repair is skipped.
export SKIP_ANTENNA_REPAIR           ?= 1
export SKIP_ANTENNA_REPAIR_POST_DRT  ?= 1

# ------------------------------------------------------------------
# floorplan, power and routing
# ------------------------------------------------------------------

export MAKE_TRACKS  = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL     ?= $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

export PLACE_DENSITY ?= 0.65

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL     ?= $(PLATFORM_DIR)/fastroute.tcl

# ------------------------------------------------------------------
# stream out and extraction
# ------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG       = $(PLATFORM_DIR)/fill.json
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
}]
}

proc platform::make_tracks_tcl {} {
    variable upper_tracks
    set pitch_y  $template::track_pitch
    set pitch_x  $template::site_width
    set column_x $template::pin_x0
    set lines [list [banner make_tracks.tcl "routing tracks aligned to the agtile rows"]]
    lappend lines [string map [list @PY@ $pitch_y @PX@ $pitch_x @CX@ $column_x] {
# Tracks start at the die origin, so their offsets are taken from the
# core corner. Metal1 then lies on the cell tracks and Metal2 on the
# site centres, where every signal pin has its via1 points.
set block  [ord::get_db_block]
set dbu    [$block getDbUnitsPerMicron]
set core   [$block getCoreArea]

proc agtile_offset {origin shift pitch dbu} {
    set pitch_dbu [expr {round($pitch * $dbu)}]
    set shift_dbu [expr {round($shift * $dbu)}]
    set offset [expr {($origin + $shift_dbu) % $pitch_dbu}]
    return [expr {double($offset) / $dbu}]
}

set track_y  [agtile_offset [$core yMin] 0   @PY@ $dbu]
set column_x [agtile_offset [$core xMin] @CX@ @PX@ $dbu]

# cell tracks and site columns
make_tracks Metal1 -x_offset $column_x -x_pitch @PX@ -y_offset $track_y -y_pitch @PY@
make_tracks Metal2 -x_offset $column_x -x_pitch @PX@ -y_offset $track_y -y_pitch @PY@
}]
    lappend lines "# kit tracks"
    foreach {layer values} $upper_tracks {
        lassign $values x_offset x_pitch y_offset y_pitch
        lappend lines [format "make_tracks %-9s -x_offset %-4s -x_pitch %-4s -y_offset %-4s -y_pitch %s" \
                $layer $x_offset $x_pitch $y_offset $y_pitch]
    }
    return [join $lines \n]\n
}

# Tap origins in sites from a row start, so that every site of the
# row lies within half_sites of the middle of a tap.
proc platform::tap_starts {sites tap_sites half_sites} {
    if {$sites < $tap_sites} {
        return {}
    }
    set first  [expr {min(max($half_sites - $tap_sites / 2, 0), $sites - $tap_sites)}]
    set starts [list $first]
    while {$sites - ([lindex $starts end] + $tap_sites / 2) > $half_sites} {
        lappend starts [expr {min([lindex $starts end] + 2 * $half_sites, $sites - $tap_sites)}]
    }
    return $starts
}

proc platform::tap_half_sites {} {
    return [expr {int(floor($template::tap_max_gap / 2.0 / $template::site_width + 1e-9))}]
}

# OpenROAD's tapcell staggers the rows and leaves a short flipped row
# with no tap, so every row gets its own taps here instead.
proc platform::tapcell_tcl {} {
    set starts_proc "proc tap_starts {[info args platform::tap_starts]} {[info body platform::tap_starts]}"
    return [banner tapcell.tcl "ag_tap at the template's tap spacing"][string map [list \
            @TAP@ $template::tap_cell @HALF@ [tap_half_sites] @STARTS@ $starts_proc] {
# Every point of a row lies within @HALF@ sites of the middle of an
# @TAP@ in the same row, so taps are at most twice that apart.
@STARTS@

set block  [ord::get_db_block]
set master [[ord::get_db] findMaster @TAP@]
if {$master eq "NULL"} {
    error "tapcell.tcl: no master @TAP@"
}
set tap_sites [expr {[$master getWidth] / [[$master getSite] getWidth]}]

set count 0
foreach row [$block getRows] {
    set site [[$row getSite] getWidth]
    set box  [$row getBBox]
    foreach start [tap_starts [expr {([$box xMax] - [$box xMin]) / $site}] $tap_sites @HALF@] {
        set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$count"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {[$box xMin] + $start * $site}] [$box yMin]
        $inst setPlacementStatus FIRM
        incr count
    }
}
puts "tapcell.tcl: placed $count @TAP@"
}]
}

proc platform::pdn_tcl {} {
    variable ring_layers
    variable ring_width
    variable ring_spacing
    variable ring_offset
    lassign $ring_layers horizontal vertical
    return [banner pdn.tcl "agtile power grid for the test block"][string map [list \
            @RAIL@ $template::rail_width @HORIZONTAL@ $horizontal @VERTICAL@ $vertical \
            @WIDTH@ $ring_width @SPACING@ $ring_spacing @OFFSET@ $ring_offset] {
# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {@HORIZONTAL@ @VERTICAL@}

# A narrow ring in the core margin carries the supply pins. The rails
# are joined to it outside the core, because ag_ndetsaff has Metal2
# 0.325 um from its rail centres, where a via pad on a rail would short.
add_pdn_ring -grid {grid} -layers {@HORIZONTAL@ @VERTICAL@} -widths {@WIDTH@} -spacings {@SPACING@} -core_offsets {@OFFSET@}

# The rails are drawn as wide as the cells' own. The kit's 0.44 um
# would leave 0.12 um to a wire on track 1 or 7, under M1.b.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {@RAIL@} -followpins -extend_to_core_ring

add_pdn_connect -grid {grid} -layers {Metal1 @VERTICAL@}
add_pdn_connect -grid {grid} -layers {@VERTICAL@ @HORIZONTAL@}
}]
}

# ------------------------------------------------------------------
# platform folder
# ------------------------------------------------------------------

proc platform::write {kit out} {
    if {![file isdirectory $kit]} {
        error "platform: kit platform $kit is not a folder"
    }
    set out [file normalize $out]
    file mkdir $out
    copy_kit $kit $out
    write_lyt $kit $out
    files::write_text [file join $out config.mk]       [config_mk]
    files::write_text [file join $out make_tracks.tcl] [make_tracks_tcl]
    files::write_text [file join $out tapcell.tcl]     [tapcell_tcl]
    files::write_text [file join $out pdn.tcl]         [pdn_tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: platform.tcl KIT_PLATFORM_DIR OUTPUT_DIR"
        exit 2
    }
    if {[catch {platform::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
