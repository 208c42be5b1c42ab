# ============================================================================
# run_bench.cmake  runs hl_train and checks its exit status and output
# ============================================================================
string(REPLACE "|" ";" command "${COMMAND}")
string(REPLACE "|" ";" expected "${EXPECTED}")

execute_process(COMMAND ${command}
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message("${output}${errors}")

if(NOT status STREQUAL "${STATUS}")
  message(FATAL_ERROR "exit status '${status}', expected ${STATUS}")
endif()
foreach(line IN LISTS expected)
  string(FIND "\n${output}${errors}" "\n${line}" found)
  if(found EQUAL -1)
    message(FATAL_ERROR "expected a line starting '${line}'")
  endif()
endforeach()
