* figure: prints one figure, as a number, or as a word when it has no value
* In:  fig_name (variable): the figure's name.
*      fig_val (vector): its value, one number.
*      fig_ok (vector): 1 when fig_val was measured, 0 when not.
*      fig_word (variable, optional): the word printed for no value; "failed" if unset.
* A word is no value: signoff counts the figure as failed. A value that is absent, not one number,
* not finite or flagged 0 is never printed as a number. The inputs are cleared on the way out, so
* that a stale value cannot reach the next figure.
if $?fig_word
else
  set fig_word = failed
end
let fig_pr = 0
let fig_pr = fig_ok and (length(fig_val) eq 1) and (vecmax(abs(fig_val)) lt 1e30)
if fig_pr
  echo "$fig_name = $&fig_val"
else
  echo "$fig_name = $fig_word"
end
unlet fig_val fig_ok fig_pr
unset fig_name fig_word
