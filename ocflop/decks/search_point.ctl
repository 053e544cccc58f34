* search $point: $label
let const.s_limit = $pushout * $reference
let const.s_pe = $pass_guess
let const.s_fe = $fail_guess
let const.s_width = $width
let const.s_phase = 0
let const.s_feknown = 0
let const.s_peok = 0
let const.s_feok = 0
let const.s_widen = 0
let const.s_halve = 0
let const.s_maxhalve = 0
let const.s_status = 0
while const.s_status = 0
  if const.s_phase = 0
    let const.s_t = const.s_pe
  end
  if const.s_phase = 1
    let const.s_t = const.s_fe
  end
  if const.s_phase = 2
    let const.s_t = (const.s_pe + const.s_fe) / 2
  end
  let const.s_lead = ($lead) - ($sign) * const.s_t
  if const.s_lead < 0
    let const.s_lead = 0
  end
  let const.s_t2 = $base + const.s_lead
  let const.s_t2r = const.s_t2 + $clock_ramp
  let const.s_tdat = const.s_t2 - ($lead) + ($sign) * const.s_t
  let const.s_tdate = const.s_tdat + $data_ramp
  let const.s_last = const.s_t2 + $clock_offset
  if const.s_tdate > const.s_last
    let const.s_last = const.s_tdate
  end
  let const.s_stop = const.s_last + const.s_limit + $settle
  let const.s_window = ($window_start + const.s_t2) / 2
  let const.s_qat = const.s_stop - $end_margin
  alter @vclock[pwl] = $clock_pwl
  alter @vdata[pwl] = $data_pwl
  tran $tstep $$&s_stop
$measures
$judge
  echo "STEP point=$point t=$$&s_t ok=$$&s_ok tcq=$$&s_tcq qend=$$&s_qend stop=$$&s_stop"
  destroy all
  if const.s_phase = 2
    if const.s_ok = 1
      let const.s_pe = const.s_t
    else
      let const.s_fe = const.s_t
    end
    let const.s_halve = const.s_halve + 1
  else
    if const.s_phase = 0
      let const.s_peok = const.s_ok
    else
      let const.s_feok = const.s_ok
      let const.s_feknown = 1
    end
    if const.s_feknown = 0
      let const.s_phase = 1
    else
      if const.s_peok = 1
        if const.s_feok = 0
          let const.s_phase = 2
          let const.s_maxhalve = ceil(ln(abs(const.s_pe - const.s_fe) / $resolution) / ln(2) - $slack) + 1
        else
          let const.s_width = 2 * const.s_width
          let const.s_pe = const.s_fe
          let const.s_fe = const.s_fe - $side * const.s_width
          let const.s_widen = const.s_widen + 1
          let const.s_phase = 1
        end
      else
        if const.s_feok = 1
          let const.s_status = 3
        else
          let const.s_width = 2 * const.s_width
          let const.s_fe = const.s_pe
          let const.s_pe = const.s_pe + $side * const.s_width
          let const.s_widen = const.s_widen + 1
          let const.s_phase = 0
        end
      end
    end
  end
  if const.s_widen > $max_widen
    let const.s_status = 2
  end
  if const.s_phase = 2
    if abs(const.s_pe - const.s_fe) <= $converged
      let const.s_status = 1
    end
  end
  if const.s_status = 0
    if const.s_phase = 2
      if const.s_halve >= const.s_maxhalve
        let const.s_status = 4
      end
    end
  end
end
echo "RESULT point=$point status=$$&s_status pass=$$&s_pe fail=$$&s_fe widen=$$&s_widen halve=$$&s_halve"
