{% macro search(sweep, first_level, step, stop, levels) -%}
alter vin dc={{ first_level }}
alter @vin[sin] = [ {{ first_level }} 0 {{ first_frequency }} {{ start }} ]
alter @estair[gain]={{ step }}
* delete all drops the saved vectors too, so they are named again before the transient, which would
* otherwise save every node of the extracted cell
delete all
save vin out
stop when v(out) {{ sweep.past }} {{ half }}
tran {{ stair.print }} {{ stop }} 0 {{ stair.tmax }}
let first = mean(v(out) * (time le 0)) * length(time)
let last = mean(v(out) * (time ge vecmax(time))) * length(time)
let pending = 1
let rounds = 0
let since = 0
if first {{ sweep.past }} {{ half }}
  set flag = {{ sweep.below_span }}
  let pending = 0
end
while pending gt 0
  let rounds = rounds + 1
  if last {{ sweep.short }} {{ half }}
    set flag = {{ sweep.beyond_span }}
    let pending = 0
  end
  if rounds gt {{ levels }}
    set flag = {{ sweep.beyond_span }}
    let pending = 0
  end
  if pending gt 0
    meas tran crossed when v(out)={{ half }} {{ sweep.edge }}=1 from=$&since
    let level = ceil((crossed - {{ stair.rest }}) / {{ stair.hold }})
    if level gt {{ levels }}
      set flag = {{ sweep.beyond_span }}
      let pending = 0
    end
  end
  if pending gt 0
    let before = {{ stair.rest }} + (level - 1) * {{ stair.hold }} - {{ stair.guard }}
    let after = before + {{ stair.hold }}
    if vecmax(time) lt after
      delete all
      let limit = after + {{ stair.guard }}
      stop when time gt $&limit
      resume
    end
    meas tran out_before find v(out) at=$&before
    meas tran out_after find v(out) at=$&after
    if out_after {{ sweep.held }} {{ half }}
      let found = {{ first_level }} + (level - 1 + ({{ half }} - out_before) / (out_after - out_before)) * {{ step }}
      let pending = 0
    end
  end
  if pending gt 0
    * out went past vdd/2 and back within the level, so the search goes on to a level that holds it
    let since = after
    if vecmax(time) ge {{ stop }} - {{ stair.guard }}
      set flag = {{ sweep.beyond_span }}
      let pending = 0
    else
      delete all
      stop when v(out) {{ sweep.past }} {{ half }}
      resume
      let last = mean(v(out) * (time ge vecmax(time))) * length(time)
    end
  end
end
{%- endmacro %}
* trip point: each search runs from its own operating point to the end of the first level at which out
* crosses vdd/2 and stays across it, where its transient is left; a search without such a crossing in its
* span sets the flag and ends the rest; the results are shell variables, because each transient's vectors
* stay in its own plot
set flag = 0
{% for sweep in sweeps %}

* {{ sweep.name }} staircase, coarse then fine around the first crossing
if $flag eq 0
  {{ search(sweep, sweep.start, sweep.coarse, sweep.coarse_stop, stair.coarse_levels) | indent(2) }}
end
if $flag eq 0
  let fine_start = found {{ sweep.fine_shift }}
  set fine_start = $&fine_start
  {{ search(sweep, "$fine_start", sweep.fine, sweep.fine_stop, stair.fine_levels) | indent(2) }}
end
if $flag eq 0
  set trip_{{ sweep.name }} = $&found
end
{% endfor %}
delete all
