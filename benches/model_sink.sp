* Model block run: sink current by code and leg state

* The model bench supplies the cells and the parameters first_code,
* last_code and vload ahead of this deck.

.param code=0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

.csparam first_code = {first_code}
.csparam last_code = {last_code}
.csparam supply = {vdd}

.control
set num_threads=1

* step the codes, each in the nominal, raised and lowered leg state
let code = first_code
while code <= last_code
  let rest = code
  let level4 = 0
  let level3 = 0
  let level2 = 0
  let level1 = 0
  let level0 = 0
  if rest >= 16
    let level4 = supply
    let rest = rest - 16
  end
  if rest >= 8
    let level3 = supply
    let rest = rest - 8
  end
  if rest >= 4
    let level2 = supply
    let rest = rest - 4
  end
  if rest >= 2
    let level1 = supply
    let rest = rest - 2
  end
  if rest >= 1
    let level0 = supply
  end
  alter vd4 dc = $&level4
  alter vd3 dc = $&level3
  alter vd2 dc = $&level2
  alter vd1 dc = $&level1
  alter vd0 dc = $&level0

  let state = 0
  while state < 3
    let up = 0
    let down = supply
    if state eq 1
      let up = supply
    end
    if state eq 2
      let down = 0
    end
    alter vlegup dc = $&up
    alter vlegdn dc = $&down

    * A point whose operating point fails prints no line, which the bench finds.
    op
    let current = i(vload)
    echo "sink $&code $&state = $&current"
    destroy all
    let state = state + 1
  end
  let code = code + 1
end
.endc
