# ============================================================================
# make_cases.cmake  ngspice raw files and damaged copies for tests
# ============================================================================
set(decks rc_step demux_words eye_nrz)
set(made rc_step_binary rc_step_ascii demux_words demux_words_no_q5 eye_nrz)

if(NOT IS_ABSOLUTE "${OUTPUT}" OR NOT EXISTS "${DAMAGE}")
  message(FATAL_ERROR "OUTPUT and DAMAGE must name the case folder and make_damaged_cases")
endif()

# Fresh folder
# Old files are removed first, so a failed run never leaves stale inputs.
file(REMOVE_RECURSE ${OUTPUT})
file(MAKE_DIRECTORY ${OUTPUT}/spiceinit)

# Blank user settings
# An empty SPICE_USERINIT_DIR is not enough, because ngspice then falls back
# to .spiceinit in the working folder and in HOME. A blank one stops that.
file(WRITE ${OUTPUT}/spiceinit/.spiceinit "* no user settings for the raw-file cases\n")
set(ENV{SPICE_USERINIT_DIR} ${OUTPUT}/spiceinit)
set(ENV{OMP_NUM_THREADS} 1)

find_program(program ngspice)
if(NOT program)
  message(FATAL_ERROR "ngspice not found on PATH")
endif()

# Simulation
# ngspice can exit with status 0 after an error in batch mode, so every
# raw file is also checked for.
foreach(deck IN LISTS decks)
  execute_process(COMMAND ${program} -b ${DECKS}/${deck}.sp
    WORKING_DIRECTORY ${OUTPUT}
    RESULT_VARIABLE status
    OUTPUT_FILE ${OUTPUT}/${deck}.log
    ERROR_FILE ${OUTPUT}/${deck}.log)
  if(NOT status EQUAL 0)
    file(READ ${OUTPUT}/${deck}.log log)
    message(FATAL_ERROR "${log}ngspice on ${deck}.sp ended with '${status}'")
  endif()
endforeach()

foreach(name IN LISTS made)
  set(file ${OUTPUT}/${name}.rawfile)
  if(NOT EXISTS ${file})
    message(FATAL_ERROR "ngspice did not write ${name}.rawfile, see the logs in ${OUTPUT}")
  endif()
  file(SIZE ${file} size)
  if(size EQUAL 0)
    message(FATAL_ERROR "ngspice wrote an empty ${name}.rawfile")
  endif()
endforeach()

# Damaged copies
execute_process(COMMAND ${DAMAGE} ${OUTPUT} RESULT_VARIABLE status)
if(NOT status EQUAL 0)
  message(FATAL_ERROR "make_damaged_cases ended with '${status}'")
endif()
