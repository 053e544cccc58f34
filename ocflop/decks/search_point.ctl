* point $point
$alters
alterparam $axis = $reference
reset
tran $tstep $tstop
$measures
$reference_check
let const.s_tccq = const.s_tq - const.s_tclk
let const.s_limit = $pushout * const.s_tccq
echo "REF point=$point tccq=$$&s_tccq"
destroy all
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
  alterparam $axis = $$&s_t
  reset
  tran $tstep $tstop
$measures
$judge
  echo "STEP point=$point t=$$&s_t ok=$$&s_ok tcq=$$&s_tcq qend=$$&s_qend"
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
          let const.s_maxhalve = ceil(ln(abs(const.s_pe - const.s_fe) / $resolution) / ln(2)) + 1
        else
          let const.s_width = 2 * const.s_width
          let const.s_pe = const.s_fe
          let const.s_fe = const.s_fe - $sign * const.s_width
          let const.s_widen = const.s_widen + 1
          let const.s_phase = 1
        end
      else
        if const.s_feok = 1
          let const.s_status = 3
        else
          let const.s_width = 2 * const.s_width
          let const.s_fe = const.s_pe
          let const.s_pe = const.s_pe + $sign * const.s_width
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
    if abs(const.s_pe - const.s_fe) <= $resolution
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
