# ============================================================================
# run_cli.cmake  runs hl_measure and checks its status and output
# ============================================================================
string(REPLACE "|" ";" command "${COMMAND}")
string(REPLACE "|" ";" expected "${EXPECTED}")

execute_process(COMMAND ${command}
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message("${output}${errors}")

if(STATUS STREQUAL "pass" AND NOT status EQUAL 0)
  message(FATAL_ERROR "exit status ${status}, expected 0")
endif()
if(STATUS STREQUAL "fail" AND status EQUAL 0)
  message(FATAL_ERROR "exit status 0, expected a failure")
endif()

foreach(line IN LISTS expected)
  if(STATUS STREQUAL "pass")
    string(FIND "\n${output}" "\n${line}\n" found)
  else()
    string(FIND "${errors}" "${line}" found)
  endif()
  if(found EQUAL -1)
    message(FATAL_ERROR "expected '${line}' in the output")
  endif()
endforeach()
