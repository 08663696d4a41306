#!/usr/bin/env tclsh
# usage: tclsh scripts/hand_deck.tcl benches/NAME.sp
# Writes build/hand/NAME.sp for plain ngspice, which expands neither $ROOT
# nor $PDK_ROOT. Included project files get expanded copies beside it.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build hand]
file mkdir $folder

proc expand {path} {
  global root folder
  set handle [open $path]
  set text [read $handle]
  close $handle
  set text [string map [list {${ROOT}} $root {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $text]
  set lines {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
      set found [file normalize [file join [file dirname $path] $name]]
      if {[string match $root/* $found] && ![string match $root/build/* $found]} {
        set line ".include [expand $found]"
      }
    }
    lappend lines $line
  }
  set copy [file join $folder [file tail $path]]
  set handle [open $copy w]
  puts -nonewline $handle [join $lines "\n"]
  close $handle
  return $copy
}

if {$argc != 1} { error "usage: tclsh scripts/hand_deck.tcl DECK" }
puts [expand [file normalize [lindex $argv 0]]]
