# cell session settings
lappend auto_path [file join [pwd] tcl]
package require gusset

# read settings from the environment
set kit $env(GUSSET_KIT)
set cells $env(GUSSET_CELLS)
set template [expr {[info exists env(GUSSET_TEMPLATE)] ? $env(GUSSET_TEMPLATE) : "template/slice.tcl"}]
set out [expr {[info exists env(GUSSET_OUT)] ? $env(GUSSET_OUT) : "build"}]
set source [expr {[info exists env(GUSSET_SOURCE)] ? $env(GUSSET_SOURCE) : "cells"}]
