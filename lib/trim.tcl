package provide odeum::trim 1.0

namespace eval ::odeum::trim {
  namespace export best_code search
  variable step_ratio 1.0088           ;# frequency ratio between adjacent codes, measured at ss and ff
}

# Code whose frequency lies nearest the target. Ties go to the lower code.
proc ::odeum::trim::best_code {frequencies target} {
  if {[dict size $frequencies] == 0} { error "no frequencies to choose from" }
  set best {}
  foreach code [lsort -integer [dict keys $frequencies]] {
    set frequency [dict get $frequencies $code]
    if {![string is double -strict $frequency] || !($frequency > 0) || $frequency == "Inf"} {
      error "code $code has no valid frequency: $frequency"
    }
    set error [expr {abs($frequency - $target)}]
    if {$best eq "" || $error < $best_error} {
      set best $code
      set best_error $error
    }
  }
  return $best
}

# Search for the code nearest the target. Frequency falls as the code rises.
# evaluate is a command prefix called with a code; it returns that code's frequency.
proc ::odeum::trim::search {evaluate target first {lowest 0} {highest 63} {budget 10}} {
  variable step_ratio
  set frequencies [dict create]
  set evaluations 0

  set measure {{code} {
    upvar 1 frequencies frequencies evaluations evaluations evaluate evaluate budget budget
    if {![dict exists $frequencies $code]} {
      if {[incr evaluations] > $budget} { error "trim search needed more than $budget runs" }
      dict set frequencies $code [{*}$evaluate $code]
    }
    return [dict get $frequencies $code]
  }}

  # Jump to the predicted code, then walk until the target is bracketed
  set frequency [apply $measure $first]
  set predicted [expr {$first + round(log($frequency / $target) / log($step_ratio))}]
  set code [expr {max($lowest, min($highest, $predicted))}]
  while 1 {
    set frequency [apply $measure $code]
    if {$frequency > $target} {
      if {$code == $highest} break
      set next [expr {$code + 1}]
      set next_frequency [apply $measure $next]
      if {$next_frequency >= $frequency} { error "frequency does not fall from code $code to $next" }
      if {$next_frequency <= $target} break
    } else {
      if {$code == $lowest} break
      set next [expr {$code - 1}]
      set next_frequency [apply $measure $next]
      if {$next_frequency <= $frequency} { error "frequency does not rise from code $code to $next" }
      if {$next_frequency >= $target} break
    }
    set code $next
  }
  set best [best_code $frequencies $target]
  return [list $best [dict get $frequencies $best] $frequencies]
}
