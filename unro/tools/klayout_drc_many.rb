# Runs the kit's KLayout DRC deck on several layouts in one KLayout process (unro.tools.klayout_drc).
# Why: KLayout's start-up costs about 2 s of CPU, more than the deck takes on a standard cell.
# Each layout gets a DRC engine of its own, run as KLayout runs a .drc file (_start, the deck's
# text, _finish), with the deck's variables set as `-rd` would set them.
#
#   klayout -b -r klayout_drc_many.rb -rd deck=DECK -rd jobs=JOBS -rd thr=N
#
# JOBS: a file with a line "gds|top|report" per layout; the deck also reads feol, beol and
# offgrid, set to 1 for every layout.
deck_path = $deck
deck = File.read(deck_path)
File.readlines($jobs, chomp: true).reject(&:empty?).each do |job|
  $input, $top_cell, $report = job.split("|")
  $feol = $beol = $offgrid = "1"
  puts "@@JOB #{$top_cell}"
  engine = DRC::DRCEngine.new
  begin
    engine._start("DRC: #{deck_path} on #{$top_cell}")
    engine.instance_eval(deck, deck_path)
  ensure
    engine._finish
  end
  puts "@@DONE #{$top_cell}"
end
