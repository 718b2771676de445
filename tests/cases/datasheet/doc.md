# Datasheet case

<!-- generated begin: characteristics -->
<!-- generated end: characteristics -->

<!-- generated begin: logic -->
<!-- generated end: logic -->
