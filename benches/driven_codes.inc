* check that the run ends before the harness runs out of codes
*
* The bench sets tstop first. The code pins hold code_edges's code from code_lead ahead of that
* edge on, so a run that goes past the point where the next code would be applied sees a code that
* nobody chose.

.control
let last_edge_driven = first_edge + (code_edges - 1) * period
if tstop gt last_edge_driven + period - code_lead
  let last_code_edge = code_edges
  echo "Error: the run reaches clock edge beyond $&last_code_edge, whose code the harness does not drive"
end
.endc
